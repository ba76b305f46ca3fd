* comparator_tail, written by vibrant_tiles.netlister
.subckt comparator_tail CLK TAIL VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_7 VSS VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XM0_1 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_2 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_3 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_4 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_8 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_9 VSS VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XM0_5 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_6 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_7 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XM0_8 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_10 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.78 AS=0.39 PD=3.56 PS=1.78
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.39 PD=1.78 PS=1.78
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 AD=0.39 AS=0.78 PD=1.78 PS=3.56
.ends comparator_tail
