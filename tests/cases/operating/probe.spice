* probe, fingers of each polarity in each conduction direction, every terminal on a port of its own
.subckt probe AD AG AS BD BG BS CD CG CS ED EG ES FD FG FS VSS VDD
XA_1 AD AG AS VSS sky130_fd_pr__nfet_01v8 L=1 W=5
XB_1 BD BG BS VSS sky130_fd_pr__nfet_01v8 L=1 W=5
XC_1 CD CG CS VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6
XE_1 ED EG ES VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6
XF_1 FD FG FS VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6
.ends probe
