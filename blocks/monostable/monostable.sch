v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -1000 0 0 {name=RT
W=0.35
L=25.2
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -1000 0 0 {name=CT model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l4 sig_type=std_logic lab=T}
C {lab_pin.sym} 420 -970 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -1000 0 0 {name=MR
W=2.0
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -1030 0 1 {name=l6 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 -1000 0 0 {name=l7 sig_type=std_logic lab=RDb}
C {lab_pin.sym} 660 -1000 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -970 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -1000 0 0 {name=MRN
W=1.26
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -1030 0 1 {name=l10 sig_type=std_logic lab=READY}
C {lab_pin.sym} 840 -1000 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 880 -1000 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -970 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -1000 0 0 {name=MRP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -1030 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -1000 0 0 {name=l15 sig_type=std_logic lab=T}
C {lab_pin.sym} 1100 -1000 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -970 0 1 {name=l17 sig_type=std_logic lab=READY}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1000 0 0 {name=MAN
W=0.42
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -1030 0 1 {name=l18 sig_type=std_logic lab=DAb}
C {lab_pin.sym} 1280 -1000 0 0 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 -1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -970 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -1000 0 0 {name=MAP
W=0.42
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -1030 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -1000 0 0 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 1540 -1000 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -970 0 1 {name=l25 sig_type=std_logic lab=DAb}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1000 0 0 {name=MBN
W=0.42
L=4.9
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -1030 0 1 {name=l26 sig_type=std_logic lab=DBb}
C {lab_pin.sym} 1720 -1000 0 0 {name=l27 sig_type=std_logic lab=T}
C {lab_pin.sym} 1760 -1000 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -970 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=MBP
W=1.26
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -870 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -840 0 0 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 -840 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -810 0 1 {name=l33 sig_type=std_logic lab=DBb}
C {sky130_fd_pr/nfet_01v8.sym} 420 -840 0 0 {name=PN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -870 0 1 {name=l34 sig_type=std_logic lab=PDb}
C {lab_pin.sym} 400 -840 0 0 {name=l35 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440 -840 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -810 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -840 0 0 {name=PP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -870 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -840 0 0 {name=l39 sig_type=std_logic lab=PD}
C {lab_pin.sym} 660 -840 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -810 0 1 {name=l41 sig_type=std_logic lab=PDb}
C {sky130_fd_pr/nfet_01v8.sym} 860 -840 0 0 {name=IN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -870 0 1 {name=l42 sig_type=std_logic lab=FIREb}
C {lab_pin.sym} 840 -840 0 0 {name=l43 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 880 -840 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -810 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -840 0 0 {name=IP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -870 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -840 0 0 {name=l47 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1100 -840 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -810 0 1 {name=l49 sig_type=std_logic lab=FIREb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -840 0 0 {name=BN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -870 0 1 {name=l50 sig_type=std_logic lab=START}
C {lab_pin.sym} 1280 -840 0 0 {name=l51 sig_type=std_logic lab=FIREb}
C {lab_pin.sym} 1320 -840 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -810 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -840 0 0 {name=BP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -870 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -840 0 0 {name=l55 sig_type=std_logic lab=FIREb}
C {lab_pin.sym} 1540 -840 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -810 0 1 {name=l57 sig_type=std_logic lab=START}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -840 0 0 {name=SN1
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -870 0 1 {name=l58 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 1720 -840 0 0 {name=l59 sig_type=std_logic lab=START}
C {lab_pin.sym} 1760 -840 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -810 0 1 {name=l61 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=SN2
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -710 0 1 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 -680 0 0 {name=l63 sig_type=std_logic lab=READY}
C {lab_pin.sym} 220 -680 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -650 0 1 {name=l65 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 420 -680 0 0 {name=SN3
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -710 0 1 {name=l66 sig_type=std_logic lab=s2}
C {lab_pin.sym} 400 -680 0 0 {name=l67 sig_type=std_logic lab=PDb}
C {lab_pin.sym} 440 -680 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -650 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -680 0 0 {name=SP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -710 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -680 0 0 {name=l71 sig_type=std_logic lab=START}
C {lab_pin.sym} 660 -680 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -650 0 1 {name=l73 sig_type=std_logic lab=Sb}
C {sky130_fd_pr/pfet_01v8.sym} 860 -680 0 0 {name=SP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -710 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -680 0 0 {name=l75 sig_type=std_logic lab=READY}
C {lab_pin.sym} 880 -680 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -650 0 1 {name=l77 sig_type=std_logic lab=Sb}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -680 0 0 {name=SP3
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -710 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -680 0 0 {name=l79 sig_type=std_logic lab=PDb}
C {lab_pin.sym} 1100 -680 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -650 0 1 {name=l81 sig_type=std_logic lab=Sb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -680 0 0 {name=LN1
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -710 0 1 {name=l82 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1280 -680 0 0 {name=l83 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 1320 -680 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -650 0 1 {name=l85 sig_type=std_logic lab=l1}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -680 0 0 {name=LN2
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -710 0 1 {name=l86 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1500 -680 0 0 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 1540 -680 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -650 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -680 0 0 {name=LP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -710 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -680 0 0 {name=l91 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 1760 -680 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -650 0 1 {name=l93 sig_type=std_logic lab=RUN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -520 0 0 {name=LP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -550 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -520 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -520 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -490 0 1 {name=l97 sig_type=std_logic lab=RUN}
C {sky130_fd_pr/nfet_01v8.sym} 420 -520 0 0 {name=XN1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -550 0 1 {name=l98 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 -520 0 0 {name=l99 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 440 -520 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -490 0 1 {name=l101 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -520 0 0 {name=XN2
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -550 0 1 {name=l102 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -520 0 0 {name=l103 sig_type=std_logic lab=DBb}
C {lab_pin.sym} 660 -520 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -490 0 1 {name=l105 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 860 -520 0 0 {name=XN3
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -550 0 1 {name=l106 sig_type=std_logic lab=x2}
C {lab_pin.sym} 840 -520 0 0 {name=l107 sig_type=std_logic lab=PDb}
C {lab_pin.sym} 880 -520 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -490 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -520 0 0 {name=XP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -550 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -520 0 0 {name=l111 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1100 -520 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -490 0 1 {name=l113 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -520 0 0 {name=XP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -550 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -520 0 0 {name=l115 sig_type=std_logic lab=DBb}
C {lab_pin.sym} 1320 -520 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -490 0 1 {name=l117 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -520 0 0 {name=XP3
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -550 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -520 0 0 {name=l119 sig_type=std_logic lab=PDb}
C {lab_pin.sym} 1540 -520 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -490 0 1 {name=l121 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -520 0 0 {name=D1N
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -550 0 1 {name=l122 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1720 -520 0 0 {name=l123 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1760 -520 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -490 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=D1P
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -390 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -360 0 0 {name=l127 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 220 -360 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -330 0 1 {name=l129 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=D2N
W=0.84
L=0.3
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -390 0 1 {name=l130 sig_type=std_logic lab=D2}
C {lab_pin.sym} 400 -360 0 0 {name=l131 sig_type=std_logic lab=F}
C {lab_pin.sym} 440 -360 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -330 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -360 0 0 {name=D2P
W=0.84
L=0.5
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -390 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -360 0 0 {name=l135 sig_type=std_logic lab=F}
C {lab_pin.sym} 660 -360 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -330 0 1 {name=l137 sig_type=std_logic lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 860 -360 0 0 {name=GN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -390 0 1 {name=l138 sig_type=std_logic lab=FD}
C {lab_pin.sym} 840 -360 0 0 {name=l139 sig_type=std_logic lab=D1}
C {lab_pin.sym} 880 -360 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -330 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -360 0 0 {name=GP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -390 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -360 0 0 {name=l143 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1100 -360 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -330 0 1 {name=l145 sig_type=std_logic lab=FD}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 -360 0 0 {name=RF
W=0.35
L=15.9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -390 0 1 {name=l146 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1300 -330 0 1 {name=l147 sig_type=std_logic lab=F}
C {lab_pin.sym} 1280 -360 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -360 0 0 {name=CF
W=2
L=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -390 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -360 0 0 {name=l150 sig_type=std_logic lab=F}
C {lab_pin.sym} 1540 -360 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -330 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -360 0 0 {name=FR
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -390 0 1 {name=l153 sig_type=std_logic lab=F}
C {lab_pin.sym} 1720 -360 0 0 {name=l154 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1760 -360 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -330 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=RN1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l157 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 180 -200 0 0 {name=l158 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -200 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=RN2
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -230 0 1 {name=l161 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 400 -200 0 0 {name=l162 sig_type=std_logic lab=D2}
C {lab_pin.sym} 440 -200 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -170 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=RP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -230 0 1 {name=l165 sig_type=std_logic lab=r1}
C {lab_pin.sym} 620 -200 0 0 {name=l166 sig_type=std_logic lab=D1}
C {lab_pin.sym} 660 -200 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -170 0 1 {name=l168 sig_type=std_logic lab=DRV}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=RP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -230 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -200 0 0 {name=l170 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 -200 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -170 0 1 {name=l172 sig_type=std_logic lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=DN
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -230 0 1 {name=l173 sig_type=std_logic lab=RDb}
C {lab_pin.sym} 1060 -200 0 0 {name=l174 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1100 -200 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -170 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=DP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -230 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l178 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1320 -200 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l180 sig_type=std_logic lab=RDb}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -200 0 0 {name=FN1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -230 0 1 {name=l181 sig_type=std_logic lab=P1b}
C {lab_pin.sym} 1500 -200 0 0 {name=l182 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1540 -200 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -170 0 1 {name=l184 sig_type=std_logic lab=f1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=FN2
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -230 0 1 {name=l185 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1720 -200 0 0 {name=l186 sig_type=std_logic lab=RDb}
C {lab_pin.sym} 1760 -200 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -170 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=FP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l190 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 220 -40 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l192 sig_type=std_logic lab=P1b}
C {sky130_fd_pr/pfet_01v8.sym} 420 -40 0 0 {name=FP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -70 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -40 0 0 {name=l194 sig_type=std_logic lab=RDb}
C {lab_pin.sym} 440 -40 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -10 0 1 {name=l196 sig_type=std_logic lab=P1b}
C {sky130_fd_pr/nfet_01v8.sym} 640 -40 0 0 {name=ON
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -70 0 1 {name=l197 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 620 -40 0 0 {name=l198 sig_type=std_logic lab=P1b}
C {lab_pin.sym} 660 -40 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -10 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -40 0 0 {name=OP
W=0.84
L=0.25
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -70 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -40 0 0 {name=l202 sig_type=std_logic lab=P1b}
C {lab_pin.sym} 880 -40 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -10 0 1 {name=l204 sig_type=std_logic lab=PHI1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -40 0 0 {name=YN1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -70 0 1 {name=l205 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1060 -40 0 0 {name=l206 sig_type=std_logic lab=X}
C {lab_pin.sym} 1100 -40 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -10 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=YN2
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 1 {name=l209 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 -40 0 0 {name=l210 sig_type=std_logic lab=DAb}
C {lab_pin.sym} 1320 -40 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -10 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -40 0 0 {name=YP1
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -70 0 1 {name=l213 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1500 -40 0 0 {name=l214 sig_type=std_logic lab=X}
C {lab_pin.sym} 1540 -40 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -10 0 1 {name=l216 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -40 0 0 {name=YP2
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 -70 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -40 0 0 {name=l218 sig_type=std_logic lab=DAb}
C {lab_pin.sym} 1760 -40 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -10 0 1 {name=l220 sig_type=std_logic lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=TN
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 1 {name=l221 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 180 120 0 0 {name=l222 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 120 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 120 0 0 {name=TP
W=0.84
L=0.25
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 120 0 0 {name=l226 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 120 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 150 0 1 {name=l228 sig_type=std_logic lab=PHI2}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=CN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 90 0 1 {name=l229 sig_type=std_logic lab=CNT}
C {lab_pin.sym} 620 120 0 0 {name=l230 sig_type=std_logic lab=Y}
C {lab_pin.sym} 660 120 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 150 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 120 0 0 {name=CP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 90 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 120 0 0 {name=l234 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 120 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 150 0 1 {name=l236 sig_type=std_logic lab=CNT}
C {ipin.sym} 60 -1300 0 0 {name=p1 lab=FIRE}
C {ipin.sym} 60 -1260 0 0 {name=p2 lab=PD}
C {opin.sym} 60 -1220 0 0 {name=p3 lab=PHI1}
C {opin.sym} 60 -1180 0 0 {name=p4 lab=PHI2}
C {opin.sym} 60 -1140 0 0 {name=p5 lab=CNT}
C {iopin.sym} 60 -1100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -1060 0 0 {name=p7 lab=VSS}
