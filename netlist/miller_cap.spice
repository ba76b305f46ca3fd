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
XCC_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_7 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_8 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_9 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_10 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_11 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_12 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_13 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_14 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XCC_15 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
XDUM_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=12.1
.ends miller_cap
