* reference amplifier whose output follows half the supply through one pole of {tau}
.subckt opamp VDD VSS INP INN OUT IBIAS
E1 n1 VSS VDD VSS 0.5
R1 n1 OUT 1k
C1 OUT VSS {tau/1k}

* bias sink
VB IBIAS VSS 0.6
.ends opamp
