v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPT
W=0.42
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
C {lab_pin.sym} 220 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -600 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l4 sig_type=std_logic lab=vt}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MT
W=0.42
L=1
nf=1
mult=8
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 1 {name=l5 sig_type=std_logic lab=vt}
C {lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -600 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -570 0 1 {name=l8 sig_type=std_logic lab=vs}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M1
W=1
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
C {lab_pin.sym} 620 -630 0 1 {name=l9 sig_type=std_logic lab=vs}
C {lab_pin.sym} 580 -600 0 0 {name=l10 sig_type=std_logic lab=INT}
C {lab_pin.sym} 620 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=l12 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M2
W=1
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
C {lab_pin.sym} 820 -630 0 1 {name=l13 sig_type=std_logic lab=vs}
C {lab_pin.sym} 780 -600 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 -600 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l16 sig_type=std_logic lab=dm}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=N1
W=0.84
L=1
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -630 0 1 {name=l17 sig_type=std_logic lab=dm}
C {lab_pin.sym} 980 -600 0 0 {name=l18 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1020 -600 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -570 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=N2
W=0.84
L=1
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 -600 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -570 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MRH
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
C {lab_pin.sym} 1420 -630 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -600 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 -600 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -570 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPB
W=0.42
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
C {lab_pin.sym} 220 -430 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -400 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l32 sig_type=std_logic lab=vb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MB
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
C {lab_pin.sym} 420 -430 0 1 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 -400 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNB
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
C {lab_pin.sym} 620 -430 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -400 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -400 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -370 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=P1L
W=0.42
L=1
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
C {lab_pin.sym} 820 -430 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -400 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l44 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=P1I
W=0.42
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
C {lab_pin.sym} 1020 -430 0 1 {name=l45 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 -400 0 0 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -400 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l48 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=N1I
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
C {lab_pin.sym} 1220 -430 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 -400 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 -400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -370 0 1 {name=l52 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=N1L
W=0.42
L=0.5
nf=1
mult=16
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -400 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -370 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=PFL
W=0.42
L=1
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
C {lab_pin.sym} 220 -230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -200 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l60 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=PF
W=0.42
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
C {lab_pin.sym} 420 -230 0 1 {name=l61 sig_type=std_logic lab=pf}
C {lab_pin.sym} 380 -200 0 0 {name=l62 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 420 -200 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l64 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=P2L
W=0.42
L=1
nf=1
mult=16
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -200 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l68 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=P2I
W=0.42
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
C {lab_pin.sym} 820 -230 0 1 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 -200 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l72 sig_type=std_logic lab=FIRE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=N2I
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
C {lab_pin.sym} 1020 -230 0 1 {name=l73 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 980 -200 0 0 {name=l74 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 -200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l76 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=N2L
W=0.42
L=0.5
nf=1
mult=8
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 -200 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -170 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MFH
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
C {lab_pin.sym} 1420 -230 0 1 {name=l81 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 -200 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -170 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {ipin.sym} 60 -700 0 0 {name=p1 lab=INT}
C {ipin.sym} 60 -660 0 0 {name=p2 lab=VREF}
C {ipin.sym} 60 -620 0 0 {name=p3 lab=VBP}
C {ipin.sym} 60 -580 0 0 {name=p4 lab=PD}
C {ipin.sym} 60 -540 0 0 {name=p5 lab=HOLD}
C {opin.sym} 1700 -500 0 0 {name=p6 lab=FIRE}
C {iopin.sym} 1700 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1700 -420 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MDP
W=1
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
C {lab_pin.sym} 220 170 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l88 sig_type=std_logic lab=dm}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDN
W=0.84
L=1
nf=1
mult=2
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l89 sig_type=std_logic lab=dm}
C {lab_pin.sym} 380 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l92 sig_type=std_logic lab=VSS}
