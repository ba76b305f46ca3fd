* a comparator with no MOS device
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
