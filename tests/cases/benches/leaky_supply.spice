* reference amplifier with set differential, common-mode and supply gains
.subckt opamp VDD VSS INP INN OUT IBIAS
E1 OUT VSS VALUE = {adm*V(INP,INN) + acm*(V(INP,VSS) + V(INN,VSS))/2 + add*(V(VDD,VSS) - 1.8) + 0.9*(1 - acm)}

* supply current and bias sink
IQ VDD VSS 400u
VB IBIAS VSS 0.6
.ends opamp
