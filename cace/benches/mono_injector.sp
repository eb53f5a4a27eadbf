injector driven by the monostable, packet of an isolated and of a retriggered cycle on a held INT

.param vint=0.5

xdut FIRE PD PHI1 PHI2 CNT VDD 0 monostable
xinj PHI1 PHI2 VB1 VB2 INT VDD injector

vsupply VDD 0 {vdd}
vbias1 VB1 0 0.5
vbias2 VB2 0 0.3
ccount CNT 0 5f

* two isolated cycles from 10 ns pulses at 100 and 200 ns, then FIRE held from 300 to 440 ns
vpd PD 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vfire FIRE 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0
+ 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0
+ 300n 0 300.2n {vdd} 440n {vdd} 440.2n 0)

* holding capacitor
* INT is held at vint through 1 mS for the operating point and released at 0.5 ns,
* so that every packet is integrated on the capacitor alone.
chold INT 0 100f
vhold hold 0 dc {vint} ac 1
vrelease release 0 pwl(0 1 0.5n 1 0.6n 0)
bhold INT hold i=1m*v(INT,hold)*v(release)

.control
set num_threads=1

let q_isolated = 0
let q_retriggered = 10000
let cycles = 0
let c_int = 0
let c_int_ff = 0

* INT capacitance at rest, junction, overlap and wiring included
ac lin 1 1meg 1meg
let impedance = -1/i(vhold)
let const.c_int = -1/(2*pi*1e6*imag(impedance))
let const.c_int_ff = c_int*1e15

tran 20p 480n
let half = v(VDD)[0]/2
let electron = 1.602176634e-19

* INT 0.5 ns before each transfer starts: the first two isolated cycles give the isolated packet,
* the second and third cycles of the burst, both retriggered, the retriggered one
let level = vector(6)
let found = 0
let k = 0
while k < 6
  let edge = -1
  let n = k + 1
  meas tran edge when v(PHI2)=$&half fall=$&n
  if edge > 0
    let at = edge - 0.5n
    meas tran value find v(INT) at=$&at
    let level[k] = value
    let found = found + 1
  end
  let k = k + 1
end
let const.cycles = found
if found = 6
  let const.q_isolated = c_int*(level[1] - level[0])/electron
  let const.q_retriggered = c_int*(level[5] - level[3])/(2*electron)
end

setplot const
let q_diff_pct = abs(q_retriggered - q_isolated)/max(abs(q_isolated), 1)*100
echo "q_isolated_e = $&q_isolated"
echo "q_retriggered_e = $&q_retriggered"
echo "q_diff_pct = $&q_diff_pct"
echo "transfers = $&cycles"
echo "c_int_ff = $&c_int_ff"
.endc
.end
