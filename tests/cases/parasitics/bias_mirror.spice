* bias_mirror, a small extraction written for the lumping tests
.subckt bias_mirror IBIAS OUT TAIL VSS
Cw0 OUT VSS 40e-15
Cw1 TAIL VSS 5e-15
.ends bias_mirror
