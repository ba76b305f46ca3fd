* two weak resistors beside a chain of 1 ohm pieces, each within the ratio alone but not together
.subckt two_weak A B C D VSS
X0 A__t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 A__t1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 A__t2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 A__t3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A__t0 A__t1 1
Rw1 A__t1 A__t2 1
Rw2 A__t2 A__t3 1
Rw3 A__t0 A__t2 500
Rw4 A__t1 A__t3 210
.ends two_weak
