* comparator_precharge, written by vibrant_tiles.netlister
.subckt comparator_precharge CLK LN LP XN XP VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM9_1 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM9_2 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM7_1 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM7_2 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM8_1 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM8_2 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM10_1 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM10_2 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM10_3 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM10_4 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM8_3 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM8_4 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM7_3 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM7_4 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM9_3 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM9_4 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
.ends comparator_precharge
