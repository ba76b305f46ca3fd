* comparator, written by vibrant_tiles.block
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
* comparator_logic_n, written by vibrant_tiles.netlister
.subckt comparator_logic_n LN LP OUTN OUTP SN SP VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_10 VSS VSS SP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM11_1 SP LP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM13_1 OUTN SP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM14_1 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM16_1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM15_1 OUTP SN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM12_1 SN LN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_12 SN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_13 VSS VSS SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XM12_2 SN LN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM15_2 OUTP SN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM16_2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM14_2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM13_2 OUTN SP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XM11_2 SP LP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_15 SP VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.39 AS=0.195 PD=2.56 PS=1.28
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.195 PD=1.28 PS=1.28
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 AD=0.195 AS=0.39 PD=1.28 PS=2.56
.ends comparator_logic_n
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
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
Xcomparator_tail CLK TAIL VSS comparator_tail
Xcomparator_pair INN INP TAIL XN XP VSS comparator_pair
Xcomparator_latch_n LN LP XN XP VSS comparator_latch_n
Xcomparator_logic_n LN LP OUTN OUTP SN SP VSS comparator_logic_n
Xcomparator_logic_p LN LP NA NB OUTN OUTP SN SP VDD comparator_logic_p
Xcomparator_latch_p LN LP VDD comparator_latch_p
Xcomparator_precharge CLK LN LP XN XP VDD comparator_precharge
.ends comparator
