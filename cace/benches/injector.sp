injector charge packet, phase, V_INT and VB2 sensitivity, rest leakage into a held INT

.param vb1=0.5 vb2=0.3 vint=0.5
.param vb2_offset=0
.param fill=4n spill=12n transfer=6n period=60n lead=2n edge=0.3n

xdut PHI1 PHI2 VB1 VB2 INT VDD injector

vsupply VDD 0 {vdd}
vbias1 VB1 0 {vb1}
vbias2 VB2 0 {vb2+vb2_offset}

* phases from rest (PHI1 low, PHI2 high)
vphi1 PHI1 0 pulse(0 {vdd} {lead} {edge} {edge} {fill} {period})
vphi2 PHI2 0 pulse({vdd} 0 {lead+edge+fill+edge+spill} {edge} {edge} {transfer} {period})

* holding capacitor
* INT is held at vint through 1 mS for the operating point and released at 0.5 ns,
* so that every packet is integrated on the capacitor alone.
chold INT 0 100f
vhold hold 0 dc {vint} ac 1
vrelease release 0 pwl(0 1 0.5n 1 0.6n 0)
bhold INT hold i=1m*v(INT,hold)*v(release)

.control
set num_threads=1

* cases: nominal, coarse step, halved, doubled, V_INT sweep, VB2 10 mV below and above
compose maxstep values 20p 100p 20p 20p 20p 20p 20p 20p 20p
compose spill_time values 12n 12n 6n 24n 12n 12n 12n 12n 12n
compose transfer_time values 6n 6n 3n 12n 6n 6n 6n 6n 6n
compose level values 0.5 0.5 0.5 0.5 0.3 0.4 0.6 0.5 0.5
compose storage_offset values 0 0 0 0 0 0 0 (-10m) 10m
let cases = length(level)
let packet = vector(cases)
let capacitance = vector(cases)
let packets = 2
let electron = 1.602176634e-19
let index = 0

while index < cases
  let value = spill_time[index]
  alterparam spill = $&value
  let value = transfer_time[index]
  alterparam transfer = $&value
  let value = level[index]
  alterparam vint = $&value
  let value = storage_offset[index]
  alterparam vb2_offset = $&value
  reset

  * INT capacitance at rest, junction, overlap and wiring included
  ac lin 1 1meg 1meg
  let impedance = -1/i(vhold)
  let const.capacitance[index] = -1/(2*pi*1e6*imag(impedance))

  * three periods of 60 ns; a longer period leaves rest_end unfound and the packet at 0
  let step = maxstep[index]
  tran $&step 185n

  * rest instants 10 ns after PHI2 returns high, first after one warm-up cycle
  let rest_start = -1
  let rest_end = -1
  meas tran rest_start when v(PHI2)=0.9 rise=1
  meas tran rest_end when v(PHI2)=0.9 rise=3
  let const.packet[index] = 0
  if rest_start > 0
    if rest_end > rest_start
      let at_start = rest_start + 10n
      let at_end = rest_end + 10n
      meas tran v_start find v(INT) at=$&at_start
      meas tran v_end find v(INT) at=$&at_end
      let const.packet[index] = capacitance[index]*(v_end - v_start)/(packets*electron)
    end
  end
  let index = index + 1
end

* rest leakage into the held INT
* gmin is lowered for this point alone, because 1e-15 S across the INT junction
* adds about 1.3 fA, a fifth of the leakage at tt.
alterparam spill = 12n
alterparam transfer = 6n
alterparam vint = 0.5
alterparam vb2_offset = 0
reset
option gmin=1e-18
op
let leak = i(vhold)*1e12

* figures, failing values where a packet is missing
let q0 = packet[0]
let q0_coarse = packet[1]
let q0_halved = packet[2]
let q0_doubled = packet[3]
let c_int = capacitance[0]*1e15
let step_diff = 100
let halved_change = 100
let doubled_change = 100
let vint_change = 100
let c_inj = 0
if q0 > 0
  let step_diff = abs(q0 - q0_coarse)/q0*100
  let halved_change = abs(q0_halved - q0)/q0*100
  let doubled_change = abs(q0_doubled - q0)/q0*100
  let sweep = vector(4)
  let sweep[0] = packet[4]
  let sweep[1] = packet[5]
  let sweep[2] = packet[0]
  let sweep[3] = packet[6]
  if minimum(sweep) > 0
    let vint_change = (maximum(sweep) - minimum(sweep))/mean(sweep)*100
  end
end

* packet slope against VB2, positive when the packet falls as VB2 rises
if packet[7] > 0
  if packet[8] > 0
    let c_inj = -(packet[8] - packet[7])/(storage_offset[8] - storage_offset[7])
  end
end

echo "q0_e = $&q0"
echo "q0_coarse_e = $&q0_coarse"
echo "q0_step_diff_pct = $&step_diff"
echo "q0_halved_e = $&q0_halved"
echo "q0_doubled_e = $&q0_doubled"
echo "phase_halved_pct = $&halved_change"
echo "phase_doubled_pct = $&doubled_change"
echo "vint_change_pct = $&vint_change"
echo "c_inj_e_per_v = $&c_inj"
echo "leak_pa = $&leak"
echo "c_int_ff = $&c_int"
echo "packets = $&packets"
echo "warmup_cycles = 1"
.endc
.end
