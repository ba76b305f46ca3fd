* odd_pair operating point, a test bench for an own pair of three fingers a side
XDUT D1 D2 G1 G2 S 0 odd_pair

* inputs at the 0.9 V common mode
VG1 G1 0 0.9
VG2 G2 0 0.9

* 20 uA tail
ITAIL S 0 20u

* drains held
VD1 D1 0 0.6
VD2 D2 0 0.6
