* planted injector: 2000 e into INT for each 6.3 ns that PHI2 spends below VDD / 2, and 20 fF of
* its own on INT
.subckt injector PHI1 PHI2 VB1 VB2 INT VDD
bpacket VDD INT i=50.8628e-9*(v(VDD) - v(PHI2))/v(VDD)
cjunction INT VDD 20f
.ends
