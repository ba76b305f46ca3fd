* reference amplifier whose output never moves
.subckt opamp VDD VSS INP INN OUT IBIAS
VOUT OUT VSS 0.9
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
