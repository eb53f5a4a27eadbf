v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=T1
W=0.42
L=0.5
nf=1
mult=1
ad=0.0441
pd=0.63
as=0.1113
ps=1.37
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=T2
W=0.42
L=0.5
nf=1
mult=1
ad=0.0441
pd=0.63
as=0.0441
ps=0.63
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=T3
W=0.42
L=0.5
nf=1
mult=1
ad=0.1113
pd=1.37
as=0.0441
ps=0.63
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=PHI1}
C {ipin.sym} 60 -360 0 0 {name=p2 lab=PHI2}
C {ipin.sym} 60 -320 0 0 {name=p3 lab=VB1}
C {ipin.sym} 60 -280 0 0 {name=p4 lab=VB2}
C {iopin.sym} 760 -400 0 0 {name=p5 lab=INT}
C {iopin.sym} 760 -360 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 220 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l4 sig_type=std_logic lab=n12}
C {lab_pin.sym} 420 -230 0 1 {name=l5 sig_type=std_logic lab=n12}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 420 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l8 sig_type=std_logic lab=n23}
C {lab_pin.sym} 620 -230 0 1 {name=l9 sig_type=std_logic lab=n23}
C {lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 620 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l12 sig_type=std_logic lab=INT}
