* rnull, a small extraction written for the lumping tests
.subckt rnull RA RB VSS
Cw0 RA VSS 1e-15
Cw1 RB VSS 1e-15
.ends rnull
