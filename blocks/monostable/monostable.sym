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
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=FIRE dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=PD dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=PHI1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PHI2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=CNT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {FIRE} -75 -35 0 0 0.15 0.15 {}
T {PD} -75 25 0 0 0.15 0.15 {}
T {PHI1} 45 -35 0 0 0.15 0.15 {}
T {PHI2} 45 -5 0 0 0.15 0.15 {}
T {CNT} 50 25 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
