* a rest leakage of 1 pA into INT and no packet
.subckt injector PHI1 PHI2 VB1 VB2 INT VDD
ileak VDD INT 1p
.ends
