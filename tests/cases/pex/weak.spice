* 98 ohm beside a path of 0.5 and 0.5 ohm through a node that holds nothing
.subckt weak A B VSS
X0 A__t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 A__t1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A__t0 A__n0 0.5
Rw1 A__n0 A__t1 0.5
Rw2 A__t0 A__t1 98
.ends weak
