* a small extraction in Magic's form, written for the reducer's tests
.subckt cell D G VDD VSS
X0 D G VSS__label0xt1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X1 VSS__label0xt1 VSS VSS__label0xt2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X2 D VSS VSS__label0xt2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 VDD VDD VDD__label1xt4 VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 D G sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Rw0 VSS VSS__label0xt1 12.5
Rw1 VSS__label0xt1 VSS__label0xt2 7.5
Rw2 VDD VDD__label1xt4 3
Cw0 D VSS 1e-15
.ends cell
