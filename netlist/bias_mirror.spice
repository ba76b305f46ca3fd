* bias_mirror, written by vibrant_tiles.netlister
.subckt bias_mirror IBIAS OUT TAIL VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_25 VSS VSS IBIAS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_11 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_12 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_13 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_14 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_15 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_26 OUT VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_28 VSS VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_29 VSS VSS OUT VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_16 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_17 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_18 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_19 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_20 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_21 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_22 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_23 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_24 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_25 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_26 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_27 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_28 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_29 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM12_30 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_30 IBIAS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XDUM_54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends bias_mirror
