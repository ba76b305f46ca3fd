* rnull, written by vibrant_tiles.netlister
.subckt rnull RA RB VSS
XDUM_1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=1.04
XR_1 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=1.04
XR_2 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=1.04
XDUM_2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=1.04
.ends rnull
