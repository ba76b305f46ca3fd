* comparator_latch_n, written by vibrant_tiles.netlister
.subckt comparator_latch_n LN LP XN XP VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_8 VSS VSS XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM3_1 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM3_2 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_9 XP VSS XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM4_1 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM4_2 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_10 XN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_11 VSS VSS XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM4_3 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM4_4 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_12 XN VSS XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM3_3 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM3_4 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_13 XP VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
.ends comparator_latch_n
