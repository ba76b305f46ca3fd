* demo_ppair, written by vibrant_tiles.netlister
.subckt demo_ppair D1 D2 G1 G2 S VDD
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_33 VDD VDD D1 VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM1_1 D1 G1 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM2_1 D2 G2 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM2_2 D2 G2 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM1_2 D1 G1 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_34 D1 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_39 VDD VDD D2 VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM2_3 D2 G2 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM1_3 D1 G1 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM1_4 D1 G1 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XM2_4 D2 G2 S VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_40 D2 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_51 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_52 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_54 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_55 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_57 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_58 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_59 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_60 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_62 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
XDUM_63 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=1.46 AS=0.73 PD=5.46 PS=2.73
XDUM_64 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_66 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_67 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_68 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_69 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_71 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=0.73 PD=2.73 PS=2.73
XDUM_72 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 AD=0.73 AS=1.46 PD=2.73 PS=5.46
.ends demo_ppair
