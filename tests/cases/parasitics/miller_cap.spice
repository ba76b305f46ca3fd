* miller_cap, a small extraction written for the lumping tests
.subckt miller_cap BOT TOP VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.7 l=12.1
Cw0 BOT TOP 60e-15
Cw1 BOT VSS 30e-15
Cw2 TOP VSS 10e-15
.ends miller_cap
