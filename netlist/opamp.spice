* opamp, written by vibrant_tiles.block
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
* load_mirror, written by vibrant_tiles.netlister
.subckt load_mirror N1 N2 OUT VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XM11_1 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_2 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_4 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_5 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_6 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_7 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_8 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_9 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_10 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_11 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_12 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_13 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_14 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_15 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_16 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_17 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_18 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_19 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_20 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_21 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_22 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_23 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_24 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_25 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_26 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_3 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_27 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_28 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_4 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_29 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_30 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_31 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_32 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XM11_33 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_34 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_35 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_36 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_5 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_6 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_37 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_38 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_5 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_6 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_39 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_40 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_41 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_42 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_43 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_44 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_45 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_46 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_47 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_48 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_49 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_50 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_51 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_52 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_53 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_54 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_55 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_56 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_57 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_58 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_7 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_8 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_59 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_60 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_7 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_8 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_61 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_62 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_63 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_64 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XDUM_48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_74 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_75 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_76 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_77 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_78 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_79 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_80 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_81 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_82 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_83 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_84 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_85 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_86 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_87 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_88 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
.ends load_mirror
* bias_mirror, written by vibrant_tiles.netlister
.subckt bias_mirror IBIAS OUT TAIL VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_11 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_12 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_13 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_14 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_15 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_16 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_17 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_18 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_19 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_20 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_21 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_22 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_23 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_24 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_25 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_26 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_27 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_28 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_29 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_30 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_31 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_32 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_33 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_34 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_35 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_36 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_37 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_38 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_39 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_40 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_41 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_42 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_43 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_44 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_45 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_46 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_47 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_48 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_12 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_49 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_50 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_51 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_52 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_13 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_14 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_53 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_54 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_55 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_56 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_15 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_16 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_57 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_58 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_59 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_60 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_61 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_62 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_63 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_64 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_17 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_18 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_65 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_66 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_67 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_68 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_69 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_70 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_71 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_72 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_73 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_74 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_75 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_76 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_19 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_20 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_77 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_78 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_79 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_80 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_55 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_57 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_58 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_59 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_61 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_62 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_63 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_64 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
.ends bias_mirror
* miller_cap, written by vibrant_tiles.netlister
.subckt miller_cap BOT TOP VSS
XDUM_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_7 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_8 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_9 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_10 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_11 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_12 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_13 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_14 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_15 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
.ends miller_cap
* rnull, written by vibrant_tiles.netlister
.subckt rnull RA RB VSS
XDUM_1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_1 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_2 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_3 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_4 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_5 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_6 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XDUM_2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=4
.ends rnull
.subckt opamp VDD VSS INP INN OUT IBIAS
Xpair N1 N2 INN INP TAIL VSS pair
Xload_mirror N1 N2 OUT VDD load_mirror
Xbias_mirror IBIAS OUT TAIL VSS bias_mirror
Xmiller_cap OUT NZ VSS miller_cap
Xrnull N2 NZ VSS rnull
.ends opamp
