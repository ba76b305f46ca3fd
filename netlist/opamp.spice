* opamp, written by vibrant_tiles.block
* pair, written by vibrant_tiles.netlister
.subckt pair D1 D2 G1 G2 S VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_11 VSS VSS D1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_2 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_2 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_3 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_3 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_4 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_4 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_12 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_13 VSS VSS D2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_5 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_5 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_6 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_6 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_7 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_7 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM1_8 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XM2_8 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_14 D2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
.ends pair
* load_mirror, written by vibrant_tiles.netlister
.subckt load_mirror N1 N2 OUT VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_1 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_2 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_4 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_5 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_6 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_7 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_8 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_9 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_10 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_11 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_12 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_13 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_14 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_15 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_16 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_17 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_18 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_19 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_20 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_3 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_21 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_22 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_4 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_23 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_24 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_25 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_26 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_5 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_6 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_27 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_28 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_5 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_6 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_29 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_30 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_31 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_32 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_33 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_34 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_35 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_36 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_37 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_38 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_39 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_40 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_41 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_42 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_43 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_44 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_7 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM4_8 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_45 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_46 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_7 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM3_8 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_47 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XM11_48 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
XDUM_72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75
.ends load_mirror
* bias_mirror, written by vibrant_tiles.netlister
.subckt bias_mirror IBIAS OUT TAIL VSS
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_45 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_11 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_12 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_13 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_14 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_15 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_16 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_17 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_18 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_19 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_20 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_21 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_22 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_23 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_24 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_25 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_26 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_27 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_28 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_29 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_30 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_31 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_32 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_33 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_34 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_35 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_36 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_37 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_38 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_39 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_40 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_12 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_41 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_42 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_43 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_44 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_13 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_14 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_45 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_46 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMB_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMB_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_47 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_48 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_15 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_16 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_49 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_50 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_51 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_52 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_17 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_18 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_53 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_54 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_55 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_56 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_19 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM0_20 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_57 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_58 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_59 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XM12_60 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_48 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_50 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_51 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_52 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_53 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_54 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_55 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_56 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_57 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_58 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_59 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_61 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_62 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_63 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_64 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_65 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_66 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_67 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_68 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_69 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_70 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_71 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_72 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_73 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_74 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_75 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_76 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_77 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_78 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_79 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_80 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_81 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_82 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_83 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_84 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_85 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_86 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_87 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_88 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_89 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_90 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_91 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XDUM_92 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
.ends bias_mirror
* miller_cap, written by vibrant_tiles.netlister
.subckt miller_cap BOT TOP VSS
XDUM_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_7 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_8 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_9 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_10 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_11 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_12 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
.ends miller_cap
* rnull, written by vibrant_tiles.netlister
.subckt rnull RA RB VSS
XDUM_1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=1.345
XR_1 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=1.345
XR_2 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=1.345
XDUM_2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=1.345
.ends rnull
.subckt opamp VDD VSS INP INN OUT IBIAS
Xpair N1 N2 INN INP TAIL VSS pair
Xload_mirror N1 N2 OUT VDD load_mirror
Xbias_mirror IBIAS OUT TAIL VSS bias_mirror
Xmiller_cap OUT NZ VSS miller_cap
Xrnull N2 NZ VSS rnull
.ends opamp
