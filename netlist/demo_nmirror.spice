* demo_nmirror, written by vibrant_tiles.netlister
.subckt demo_nmirror IREF OUT VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_1 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_2 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_3 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_4 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_5 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_6 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_7 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_8 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_9 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_10 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMA_6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_11 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XMB_12 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
XDUM_43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.68 AS=0.34 PD=3.36 PS=1.68
XDUM_44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.34 PD=1.68 PS=1.68
XDUM_52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 AD=0.34 AS=0.68 PD=1.68 PS=3.36
.ends demo_nmirror
