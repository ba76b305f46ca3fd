* demo_ppair with its inputs at 0.6 V and a 40 uA tail from VDD
XDUT D1 D2 G1 G2 S VDD demo_ppair
VDD VDD 0 1.8

VG1 G1 0 0.6
VG2 G2 0 0.6
ITAIL VDD S 40u
VD1 D1 0 0.4
VD2 D2 0 0.4
