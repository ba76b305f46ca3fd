* a comparator whose device names a model that the kit does not hold, so its operating point fails
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
XM1 VDD INP VSS VSS sky130_fd_pr__nfet_01v8_absent W=2 L=0.15
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
