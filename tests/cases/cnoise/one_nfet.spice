* one nfet at Vgs = 0.9 V and Vds = 1.8 V, for the noise source's density
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
XM1 VDD INP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
