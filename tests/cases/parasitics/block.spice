* a block extraction in Magic's form, written for the tests
.subckt opamp VDD VSS INP INN OUT IBIAS
X0 OUT__label5xt78 IBIAS__label4xt25 VSS__label0xt115 VSS__label0xt22 sky130_fd_pr__nfet_01v8 w=2.5 l=1.25
Rw0 n2__label8xt1 n2__label8xt2 3.5
C0 n2__label8xt1 VSS 2.5e-15
C1 n2 OUT__label5xt3 1.0e-15
C2 OUT__label5xt3 n2__label8xt2 0.5e-15
C3 nz__label6xt0 untied_substrate 4.0e-15
C4 n2__label8xt1 n2__label8xt2 9.0e-15
.ends opamp
