* comparator_pair, written by vibrant_tiles.netlister
.subckt comparator_pair INN INP TAIL XN XP VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_11 VSS VSS XP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XM1_1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_1 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_2 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_3 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_3 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_4 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_4 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_12 XP VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_13 VSS VSS XN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XM2_5 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_5 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_6 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_6 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_7 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_7 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM1_8 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XM2_8 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_14 XN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=2.15 AS=1.075 PD=10.86 PS=5.43
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=1.075 PD=5.43 PS=5.43
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 AD=1.075 AS=2.15 PD=5.43 PS=10.86
.ends comparator_pair
