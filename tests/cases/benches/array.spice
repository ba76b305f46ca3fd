* stand-in array of 1.65 pF, 128 units of 12.5 fF and 50 fF of bottom-plate wiring
.subckt cdac6 B0 B1 B2 B3 B4 B5 BT TOP VSS
C5 B5 TOP 800f
C4 B4 TOP 400f
C3 B3 TOP 200f
C2 B2 TOP 100f
C1 B1 TOP 50f
C0 B0 TOP 25f
CT BT TOP 25f
CW B5 VSS 50f
.ends cdac6
