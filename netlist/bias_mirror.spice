* bias_mirror, written by vibrant_tiles.netlister
.subckt bias_mirror IBIAS OUT TAIL VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_11 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_12 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_13 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_14 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_15 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_16 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_17 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_18 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_19 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_20 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_21 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_22 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_23 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_24 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_25 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_26 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_27 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_28 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_29 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_30 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_31 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_32 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_33 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_34 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_35 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_36 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_37 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_38 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_39 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_40 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_41 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_42 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_43 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_44 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_45 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_46 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_47 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_48 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_12 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_49 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_50 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_51 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_52 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_13 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_14 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_53 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_54 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_55 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_56 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_15 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_16 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_57 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_58 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_59 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_60 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XM12_61 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_62 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_63 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_64 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_17 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_18 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_65 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_66 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_67 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_68 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_69 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_70 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XMB_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_71 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_72 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_73 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_74 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_75 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_76 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_19 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM0_20 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_77 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_78 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_79 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XM12_80 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.725 AS=0.3625 PD=5.58 PS=2.79
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_55 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_57 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_58 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_59 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_61 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_62 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_63 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.3625 PD=2.79 PS=2.79
XDUM_64 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.25 W=2.5 AD=0.3625 AS=0.725 PD=2.79 PS=5.58
.ends bias_mirror
