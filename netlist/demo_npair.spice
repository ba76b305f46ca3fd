* demo_npair, written by vibrant_tiles.netlister
.subckt demo_npair D1 D2 G1 G2 S VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_18 VSS VSS D1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM2_2 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM1_2 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_19 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_22 VSS VSS D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM2_3 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM1_3 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM1_4 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM2_4 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_23 D2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
.ends demo_npair
