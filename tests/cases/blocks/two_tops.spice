* two subcircuits that nothing instantiates, written for the readers' tests
.subckt one A VSS
XM1_1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
.ends one
.subckt two A VSS
XM2_1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
.ends two
