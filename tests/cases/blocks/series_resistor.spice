* a test netlist: R1 of two legs, each of three segments in series
.subckt series RA RB VSS
XR1_1 RA R1_MID1 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_2 R1_MID2 R1_MID1 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_3 R1_MID2 RB VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_4 RA R1_MID4 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_5 R1_MID5 R1_MID4 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_6 R1_MID5 RB VSS sky130_fd_pr__res_high_po_0p35 L=4
.ends series
