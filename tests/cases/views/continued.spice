* pair with its ports on continuation lines and a parameter
.subckt pair D1 D2
+ G1 G2
+ S VSS mult=1
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=1 W=5
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=1 W=5
.ends pair
