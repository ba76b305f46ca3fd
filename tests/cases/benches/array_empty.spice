* stand-in array whose bottom plates carry no capacitance
.subckt cdac6 B0 B1 B2 B3 B4 B5 BT TOP VSS
RT TOP VSS 1meg
.ends cdac6
