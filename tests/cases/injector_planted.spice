* planted packet: a current into INT while PHI2 is low, of known charge per cycle
.subckt injector PHI1 PHI2 VB1 VB2 INT VDD sign=1 slope=0 vb2_slope=0 vb2_empty=0 power=1 flip=0
bpacket VDD INT i={sign}*50.8628e-9*(1+{slope}*(v(INT)-0.5))*(1+{vb2_slope}*(v(VB2)-0.3))
+ *(abs(v(VB2)-{vb2_empty}) > 1m ? 1 : 0)*({flip} > 0 ? 1-pow(v(PHI2)/v(VDD), {power}) : pow((v(VDD)-v(PHI2))/v(VDD), {power}))
.ends
