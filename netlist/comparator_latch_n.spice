* comparator_latch_n, written by vibrant_tiles.netlister
.subckt comparator_latch_n LN LP XN XP VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.63 AS=0.315 PD=3.26 PS=1.63
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.63 PD=1.63 PS=3.26
XDUM_8 VSS VSS XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.63 AS=0.315 PD=3.26 PS=1.63
XM3_1 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM3_2 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_9 XP VSS XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM4_1 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM4_2 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_10 XN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.63 PD=1.63 PS=3.26
XDUM_11 VSS VSS XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.63 AS=0.315 PD=3.26 PS=1.63
XM4_3 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM4_4 LN LP XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_12 XN VSS XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM3_3 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XM3_4 LP LN XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_13 XP VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.63 PD=1.63 PS=3.26
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.63 AS=0.315 PD=3.26 PS=1.63
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.315 PD=1.63 PS=1.63
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 AD=0.315 AS=0.63 PD=1.63 PS=3.26
.ends comparator_latch_n
