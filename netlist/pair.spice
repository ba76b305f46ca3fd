* pair, written by vibrant_tiles.netlister
.subckt pair D1 D2 G1 G2 S VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_11 VSS VSS D1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_2 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_2 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_3 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_3 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_4 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_4 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_12 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_13 VSS VSS D2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_5 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_5 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_6 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_6 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_7 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_7 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_8 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_8 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_14 D2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
.ends pair
