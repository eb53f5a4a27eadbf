* planted timing element: an ideal resistor of 1 kohm per square and a capacitor of 2 fF/um2
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1
rbody r0 r1 {1k*l/w}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplate c0 c1 {2f*w*l}
.ends
