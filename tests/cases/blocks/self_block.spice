* a subcircuit that instantiates itself, written for the readers' tests
.subckt loop A VSS
XM1_1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5
Xloop A VSS loop
.ends loop
.subckt block A VSS
Xloop A VSS loop
.ends block
