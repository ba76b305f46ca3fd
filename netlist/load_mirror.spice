* load_mirror, written by vibrant_tiles.netlister
.subckt load_mirror N1 N2 OUT VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_1 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_2 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_4 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_5 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_6 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_7 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_8 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM4_2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_9 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_10 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_11 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_12 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_13 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_14 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_15 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_16 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM4_3 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM4_4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_17 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_18 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_19 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_20 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_21 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_22 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM3_3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM3_4 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_23 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XM11_24 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
XDUM_40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3
.ends load_mirror
