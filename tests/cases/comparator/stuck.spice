* reference comparator whose outputs rest at {outp_level} and {outn_level} of the supply
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
BOUTP OUTP VSS V = {outp_level}*v(vdd, vss)
BOUTN OUTN VSS V = {outn_level}*v(vdd, vss)
.ends comparator
