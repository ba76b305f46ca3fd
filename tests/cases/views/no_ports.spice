* pair with no ports
.subckt pair
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=1 W=5
.ends pair
