* stand-in op-amp with the load mirror in moderate inversion and the pair in strong inversion, gm3/gm1 near 3
.subckt pair D1 D2 G1 G2 S VSS
XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=8 W=3
XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=8 W=3
.ends pair
.subckt load_mirror N1 N2 OUT VDD
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
XM11_1 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
XM11_2 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
XM11_3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
XM11_4 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60
.ends load_mirror
.subckt bias_mirror IBIAS OUT TAIL VSS
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XM0_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XM12_1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XM12_2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
.ends bias_mirror
.subckt miller_cap BOT TOP VSS
XCC_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=11
XCC_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=11
XCC_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.7 L=11
.ends miller_cap
.subckt rnull RA RB VSS
XR_1 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=1.04
.ends rnull
.subckt opamp VDD VSS INP INN OUT IBIAS
Xpair N1 N2 INN INP TAIL VSS pair
Xload_mirror N1 N2 OUT VDD load_mirror
Xbias_mirror IBIAS OUT TAIL VSS bias_mirror
Xmiller_cap OUT NZ VSS miller_cap
Xrnull N2 NZ VSS rnull
.ends opamp
