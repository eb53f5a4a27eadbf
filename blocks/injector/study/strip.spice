* junctions of a drawn strip: 0.105 um of each bare island and 0.29 um of each contacted end per device
.param vb1=0.5 vb2=0.3 vint=0.5 w1=0.42 w2=0.42 w3=0.42 l=0.5 phi2_low=0
.param fill=4n spill=12n transfer=6n

xt1 n12 vb1 phi1 vdd sky130_fd_pr__pfet_01v8 w={w1} l={l} ad={w1*0.105} pd={0.21+w1} as={w1*0.29} ps={0.58+2*w1} nrd=0 nrs=0
xt2 n23 vb2 n12 vdd sky130_fd_pr__pfet_01v8 w={w2} l={l} ad={w2*0.105} pd={0.21+w2} as={w2*0.105} ps={0.21+w2} nrd=0 nrs=0
xt3 int phi2 n23 vdd sky130_fd_pr__pfet_01v8 w={w3} l={l} ad={w3*0.29} pd={0.58+2*w3} as={w3*0.105} ps={0.21+w3} nrd=0 nrs=0

vsupply vdd 0 {supply}
vbias1 vb1 0 {vb1}
vbias2 vb2 0 {vb2}
vint int 0 {vint}

* phases from rest (phi1 low, phi2 high), every 100 ns
vphi1 phi1 0 pulse(0 {supply} 2n 0.3n 0.3n {fill} 100n)
vphi2 phi2 0 pulse({supply} {phi2_low} {2n+fill+0.3n+spill} 0.3n 0.3n {transfer} 100n)

* kit mismatch constant of pfet_01v8 (V um), read back as a node voltage
vconstant matching 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8}
