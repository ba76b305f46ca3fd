* opamp at its operating point, a unity-gain follower at 0.9 V
XDUT VDD 0 INP OUT OUT IBIAS opamp
VDD VDD 0 1.8

* the input in the middle of its range, and the bias current into the diode
VIN INP 0 0.9
IBIAS VDD IBIAS 20u

* load
CLOAD OUT 0 2p
