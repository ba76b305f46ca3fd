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
