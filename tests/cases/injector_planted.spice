* planted packet: a current into INT while PHI2 is low, of known charge per cycle
.subckt injector PHI1 PHI2 VB1 VB2 INT VDD sign=1 slope=0
bpacket VDD INT i={sign}*50.8628e-9*(1+{slope}*(v(INT)-0.5))*(v(VDD)-v(PHI2))/v(VDD)
.ends
