* rnull, written by vibrant_tiles.netlister
.subckt rnull RA RB VSS
XDUM_1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_1 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_2 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_3 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_4 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_5 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR_6 RA RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XDUM_2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=4
.ends rnull
