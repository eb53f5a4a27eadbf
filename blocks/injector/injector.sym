v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PHI1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHI2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VB1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VB2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=INT dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {PHI1} -75 -45 0 0 0.15 0.15 {}
T {PHI2} -75 -25 0 0 0.15 0.15 {}
T {VB1} -75 15 0 0 0.15 0.15 {}
T {VB2} -75 35 0 0 0.15 0.15 {}
T {INT} 50 -5 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
