* stand-in array of 2.01 pF, 128 units of 15.5 fF and 26 fF of bottom-plate wiring
.subckt cdac6 B0 B1 B2 B3 B4 B5 BT TOP VSS
C5 B5 TOP 992f
C4 B4 TOP 496f
C3 B3 TOP 248f
C2 B2 TOP 124f
C1 B1 TOP 62f
C0 B0 TOP 31f
CT BT TOP 31f
CW B5 VSS 26f
.ends cdac6
