v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INT dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=PD dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=HOLD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=FIRE dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {INT} -75 -65 0 0 0.15 0.15 {}
T {VREF} -75 -35 0 0 0.15 0.15 {}
T {VBP} -75 -5 0 0 0.15 0.15 {}
T {PD} -75 25 0 0 0.15 0.15 {}
T {HOLD} -75 55 0 0 0.15 0.15 {}
T {FIRE} 45 -5 0 0 0.15 0.15 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
