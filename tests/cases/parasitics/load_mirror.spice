* load_mirror, a small extraction written for the lumping tests
.subckt load_mirror N1 N2 OUT VDD
X0 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5
Cw0 N1 N2 10e-15
Cw1 N2 OUT 20e-15
Cw2 VDD untied_substrate 50e-15
.ends load_mirror
