* a star of three resistors from device terminals to an internal node
.subckt star A B C VSS
X0 A__t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 A__t1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 A__t2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A__t0 A__n0 1
Rw1 A__t1 A__n0 2
Rw2 A__t2 A__n0 4
.ends star
