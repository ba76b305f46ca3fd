* single-pole reference amplifier, closed-loop time constant about 5 ns at 1.1 V in and 2.5 ns at 0.7 V in
.subckt opamp VDD VSS INP INN OUT IBIAS
* input stage, 2 mS at 0.7 V in falling to 1 mS at 1.1 V in
B1 VSS n1 I = (2m - 2.5m*(V(INP,VSS) - 0.7))*V(INP,INN)
R1 n1 VSS 1meg
C1 n1 VSS 5p

* linear output stage, so nothing slews
E1 OUT VSS n1 VSS 1

* supply current and bias sink
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
