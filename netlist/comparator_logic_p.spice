* comparator_logic_p, written by vibrant_tiles.netlister
.subckt comparator_logic_p LN LP NA NB OUTN OUTP SN SP VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_10 VDD VDD SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM17_1 SP LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM19_1 NA SP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM20_1 OUTN OUTP NA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_11 OUTN VDD OUTP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM22_1 OUTP OUTN NB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM21_1 NB SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM18_1 SN LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_12 SN VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_13 VDD VDD SN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM18_2 SN LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM21_2 NB SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM22_2 OUTP OUTN NB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_14 OUTP VDD OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM20_2 OUTN OUTP NA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM19_2 NA SP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM17_2 SP LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_15 SP VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
.ends comparator_logic_p
