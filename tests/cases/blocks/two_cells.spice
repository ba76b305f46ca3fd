* a block of two cells, written for the readers' tests
.subckt half D G S VSS
XM1_1 D G S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
XDUM_1 VSS VSS D VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
.ends half
.subckt plates TOP BOT
XC_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends plates
.subckt block IN OUT VSS
Xhalf OUT IN TAIL VSS half
Xplates OUT TAIL plates
.ends block
