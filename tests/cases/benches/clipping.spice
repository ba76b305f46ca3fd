* reference amplifier whose output clips softly 0.7 V either side of 0.9 V,
* and whose gain falls below an input of {knee} V
.subckt opamp VDD VSS INP INN OUT IBIAS
B1 OUT VSS V = 0.9 + 0.7*tanh({gain}*min(1, exp((V(INP,VSS) - {knee})/0.05))*V(INP,INN)/0.7)

* supply current and bias sink
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
