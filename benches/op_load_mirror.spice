* load_mirror at the op-amp operating point
XDUT N1 N2 OUT VDD load_mirror
VDD VDD 0 1.8

* half the tail current out of the diode
ISINK N1 0 50u

* N2 follows N1, as in the balanced first stage
EN2 N2 0 N1 0 1

* second-stage drain
VOUT OUT 0 0.9
