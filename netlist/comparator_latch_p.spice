* comparator_latch_p, written by vibrant_tiles.netlister
.subckt comparator_latch_p LN LP VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_7 VDD VDD LP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM5_1 LP LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM6_1 LN LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM6_2 LN LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM5_2 LP LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_8 LP VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_9 VDD VDD LN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM6_3 LN LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM5_3 LP LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM5_4 LP LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM6_4 LN LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_10 LN VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
.ends comparator_latch_p
