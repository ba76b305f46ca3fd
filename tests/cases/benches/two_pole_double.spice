* two-pole reference amplifier, 66 dB at 0.9 V in
.subckt opamp VDD VSS INP INN OUT IBIAS
* first stage, 2 mS at 0.9 V in and 0.4 mS more for each 0.2 V up
B1 VSS n1 I = (2m + 2m*(V(INP,VSS) - 0.9))*V(INP,INN)
R1 n1 VSS 100k
C1 n1 VSS 30p

* second stage, its pole set by R2 and the 2 pF load
G2 VSS OUT n1 VSS 10m
R2 OUT VSS 1k

* supply current and bias sink
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
