* three resistors in series between two device terminals, nothing on the nodes between
.subckt chain A B VSS
X0 A__t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 B__t0 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A__t0 A__n1 1
Rw1 A__n1 A__n2 2
Rw2 A__n2 B__t0 3
.ends chain
