* pair, written by vibrant_tiles.netlister
.subckt pair D1 D2 G1 G2 S VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_19 VSS VSS D1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_2 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_2 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_3 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_3 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_4 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_4 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_5 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_5 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_6 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_6 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_7 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_7 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_8 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_8 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_20 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_21 VSS VSS D2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XM2_9 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_9 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_10 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_10 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_11 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_11 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_12 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_12 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_13 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_13 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_14 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_14 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_15 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_15 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_16 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_16 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_22 D2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
.ends pair
