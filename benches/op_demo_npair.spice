* demo_npair with its inputs at 0.9 V and a 40 uA tail
XDUT D1 D2 G1 G2 S 0 demo_npair

VG1 G1 0 0.9
VG2 G2 0 0.9
ITAIL S 0 40u
VD1 D1 0 1.2
VD2 D2 0 1.2
