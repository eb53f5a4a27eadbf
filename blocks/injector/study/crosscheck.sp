injector packet of the schematic as a current integral into a source-held INT, tt, 27 C, 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15 chgtol=1e-19
.include ../../../build/netlist/injector.spice

.param supply=1.8 vb1=0.5 vb2=0.3 vint=0.5 fill=4n spill=12n transfer=6n
xdut PHI1 PHI2 VB1 VB2 INT VDD injector
vsupply VDD 0 {supply}
vbias1 VB1 0 {vb1}
vbias2 VB2 0 {vb2}
vint INT 0 {vint}
vphi1 PHI1 0 pulse(0 {supply} 2n 0.3n 0.3n {fill} 100n)
vphi2 PHI2 0 pulse({supply} 0 {2n+fill+0.3n+spill} 0.3n 0.3n {transfer} 100n)

.control
set num_threads=1
let electron = 1.602176634e-19

* second cycle at two maximum steps
tran 20p 200n
meas tran charge integ i(vint) from=100n to=200n
let packet = charge/electron
echo "integral_20ps_e = $&packet"
tran 2p 200n
meas tran charge integ i(vint) from=100n to=200n
let packet = charge/electron
echo "integral_2ps_e = $&packet"

* rest leakage at the project's gmin and a thousand times lower
op
let leak = i(vint)*1e12
echo "leak_gmin_1e-15_pa = $&leak"
option gmin=1e-18
op
let leak = i(vint)*1e12
echo "leak_gmin_1e-18_pa = $&leak"
.endc
.end
