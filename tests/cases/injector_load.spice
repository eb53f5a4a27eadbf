* planted injector as a bare load on the phases
.subckt injector PHI1 PHI2 VB1 VB2 INT VDD
cphi1 PHI1 VDD 5f
cphi2 PHI2 VDD 5f
.ends
