* reference amplifier whose only noise is a resistor in series with its input
.subckt opamp VDD VSS INP INN OUT IBIAS
RN INP n1 {rnoise}
E1 OUT VSS n1 INN 1e6

* supply current and bias sink
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
