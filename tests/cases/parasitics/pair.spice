* pair, a small extraction written for the lumping tests
.subckt pair D1 D2 G1 G2 S VSS
X0 D1 G1 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
Cw0 D1 D2 1e-15
Cw1 D1 VSS 2e-15
Cw2 D2 G1 3e-15
.ends pair
