* cdac6, written by vibrant_tiles.netlister
.subckt cdac6 B0 B1 B2 B3 B4 B5 BT TOP VSS
XDUM_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_1 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_1 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_2 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_2 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_3 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_3 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_4 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_5 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_6 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_6 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_7 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_7 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_8 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_8 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_1 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_9 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_1 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_10 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_11 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_2 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_12 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_3 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_13 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_14 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_4 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_15 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_4 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_16 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_9 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_17 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_10 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_18 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_11 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_19 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_12 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_20 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_13 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_21 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_14 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_22 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_15 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_23 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_16 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_24 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC1_1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_25 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_5 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_26 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XCT_1 TOP BT sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_27 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_6 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_28 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC1_2 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_29 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_7 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_30 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC0_1 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_31 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_8 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_32 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_33 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_9 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_34 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC0_2 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_35 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_10 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_36 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC1_3 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_37 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_11 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_38 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XCT_2 TOP BT sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_39 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_12 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_40 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC1_4 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_41 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_17 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_42 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_18 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_43 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_19 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_44 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_20 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_45 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_21 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_46 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_22 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_47 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_23 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_48 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_24 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_49 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_13 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_50 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_5 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_51 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_14 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_52 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_6 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_53 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_15 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_54 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_7 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_55 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC3_16 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_56 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC2_8 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_57 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_25 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_58 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_26 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_59 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_27 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_60 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_28 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_61 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_29 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_62 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_30 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_63 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_31 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC5_64 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XC4_32 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_50 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XDUM_52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
.ends cdac6
