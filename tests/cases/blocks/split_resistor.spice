* a test netlist: the fingers of R1 reach three outer nets, so it is no series resistor
.subckt split RA RB RC VSS
XR1_1 RA R1_MID1 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_2 RB R1_MID1 VSS sky130_fd_pr__res_high_po_0p35 L=4
XR1_3 RA RC VSS sky130_fd_pr__res_high_po_0p35 L=4
.ends split
