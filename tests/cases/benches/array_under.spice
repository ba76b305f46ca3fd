* stand-in array of 1.99 pF, 128 units of 15.25 fF and 38 fF of bottom-plate wiring
.subckt cdac6 B0 B1 B2 B3 B4 B5 BT TOP VSS
C5 B5 TOP 976f
C4 B4 TOP 488f
C3 B3 TOP 244f
C2 B2 TOP 122f
C1 B1 TOP 61f
C0 B0 TOP 30.5f
CT BT TOP 30.5f
CW B5 VSS 38f
.ends cdac6
