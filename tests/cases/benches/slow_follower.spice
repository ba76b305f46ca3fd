* reference amplifier whose output follows its input through one pole of {tau},
* from a supply of any level
.subckt opamp VDD VSS INP INN OUT IBIAS
E1 n1 VSS INP VSS 1
R1 n1 OUT 1k
C1 OUT VSS {tau/1k}

* bias sink
VB IBIAS VSS 0.6
.ends opamp
