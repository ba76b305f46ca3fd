* pair at the op-amp operating point
XDUT D1 D2 G1 G2 S 0 pair

* inputs at the 0.9 V common mode
VG1 G1 0 0.9
VG2 G2 0 0.9

* 100 uA tail
ITAIL S 0 100u

* first-stage outputs, about 1.2 V below VDD
VD1 D1 0 0.6
VD2 D2 0 0.6
