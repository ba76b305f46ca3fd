* load_mirror, written by vibrant_tiles.netlister
.subckt load_mirror N1 N2 OUT VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XM11_1 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_2 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_4 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_5 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_6 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_7 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_8 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_9 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_10 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_11 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_12 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_13 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_14 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_15 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_16 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_17 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_18 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_19 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_20 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_21 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_22 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_23 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_24 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_25 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_26 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_3 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_27 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_28 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_4 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_29 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_30 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_31 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_32 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XM11_33 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_34 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_35 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_36 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_5 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_6 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_37 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_38 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_5 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_6 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_39 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_40 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_41 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_42 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_43 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_44 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_45 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_46 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_47 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_48 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_49 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_50 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_51 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_52 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_53 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_54 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_55 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_56 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_57 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_58 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_7 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM3_8 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_59 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_60 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_7 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM4_8 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_61 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_62 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_63 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XM11_64 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
XDUM_47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=1.6125 AS=0.80625 PD=8.36 PS=4.18
XDUM_48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_73 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_74 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_75 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_76 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_77 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_78 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_79 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_80 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_81 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_82 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_83 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_84 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_85 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_86 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_87 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=0.80625 PD=4.18 PS=4.18
XDUM_88 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 AD=0.80625 AS=1.6125 PD=4.18 PS=8.36
.ends load_mirror
