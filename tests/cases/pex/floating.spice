* the gate of X1 lies on a wire that reaches no other terminal and no port
.subckt floating A VSS
X0 A__t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS A__g1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A A__t0 1
Rw1 A__g1 A__n1 5
Cw0 A__n1 VSS 1e-16
.ends floating
