comparator delay, supply, power-down current, hysteresis and decision levels rested, after a burst and after power-up

.param vref=0.5 cfire=5f
.param held=1
.param slope=333.3k vhigh=0.55 vlow=-1 tramp=19.85u tburst=1 tpd=1u thold=1u
.param tturn={tramp+(vhigh-vlow)/slope}

xdut INT VREF VBP PD HOLD FIRE VDD 0 comparator

vsupply VDD 0 {vdd}
vref VREF 0 {vref}
cload FIRE 0 {cfire}

* bias generator of the column, outside the cell
vgen VDDG 0 {vdd}
igen VBP 0 100n
xgen VBP VBP VDDG VDDG sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8

* PD from the start, HOLD (the pixel's CLAMP) released thold after PD
vpd PD 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
vhold HOLD 0 pwl(0 {vdd} {tpd+thold} {vdd} {tpd+thold+1n} 0)

* INT ramp of the slope that I_DET makes on 15 fF; six packets of 27 mV at 30 ns spacing from
* 22 ns after tburst, the ramp held from the first packet to 30 ns after the last when held is 1
vramp ramp 0 pwl(0 {vhigh} {tramp} {vhigh} {tturn} {vlow} {2*tturn-tramp} {vhigh})
bint INT 0 v=v(ramp) + 27m*(
+ max(0, min(1, (time-tburst-22n)/2n)) + max(0, min(1, (time-tburst-52n)/2n))
+ + max(0, min(1, (time-tburst-82n)/2n)) + max(0, min(1, (time-tburst-112n)/2n))
+ + max(0, min(1, (time-tburst-142n)/2n)) + max(0, min(1, (time-tburst-172n)/2n)))
+ + held*slope*max(0, min(180n, time-tburst-22n))

.control
set num_threads=1

* figures are set before the first analysis, so they live in the const plot and
* outlast each reset; a decision that is not found leaves its failing value in place.
* A decision counts from the start of its ramp, so a threshold above VREF gives a
* negative delay rather than a missing decision.
let threshold = 0.5
let fired = 0
let delay_5n = 100000
let delay_500p = 100000
let delay_5p = 100
let level_rest = -1
let level_burst = -1
let level_power = -1
let level_ramp = -1
let first_fire = -1
let i_5p = 1000
let hysteresis = 1000
let i_pd = 1000

* rested decision at the 5 nA slope, crossing 19 us after PD falls
tran 1n 21u 0 1n
let half = v(VDD)[0]/2
let t_cross = -1
let t_fire = -1
meas tran t_cross when v(INT)=$&threshold fall=1
meas tran t_fire when v(FIRE)=$&half rise=1
if t_fire > 19.85u
  if t_cross > 0
    meas tran level find v(INT) at=t_fire
    let const.fired = const.fired + 1
    let const.delay_5n = (t_fire - t_cross)*1e9
    let const.level_rest = level
    let const.first_fire = t_fire
  end
end

* burst: six packets from 22 ns after that decision, then the same ramp down again
if first_fire > 0
  alterparam tburst = $&first_fire
  reset
  tran 1n 21u 0 1n
  let half = v(VDD)[0]/2
  let t_release = -1
  let t_second = -1
  meas tran t_release when v(FIRE)=$&half fall=1
  meas tran t_second when v(FIRE)=$&half rise=2
  if t_second > t_release
    if t_release > 0
      meas tran level find v(INT) at=t_second
      let const.fired = const.fired + 1
      let const.level_burst = level
    end
  end
end

* the same burst with the ramp running through it, printed only and not counted in
* ramps_fired
if first_fire > 0
  alterparam held = 0
  reset
  tran 1n 21u 0 1n
  let half = v(VDD)[0]/2
  let t_release = -1
  let t_second = -1
  meas tran t_release when v(FIRE)=$&half fall=1
  meas tran t_second when v(FIRE)=$&half rise=2
  if t_second > t_release
    if t_release > 0
      meas tran level find v(INT) at=t_second
      let const.level_ramp = level
    end
  end
end
alterparam held = 1
alterparam tburst = 1

* 500 pA slope, crossing at 20 us
alterparam slope = 33.33k
alterparam tramp = 18.5u
reset
tran 2n 21.5u 0 2n
let half = v(VDD)[0]/2
let t_cross = -1
let t_fire = -1
meas tran t_cross when v(INT)=$&threshold fall=1
meas tran t_fire when v(FIRE)=$&half rise=1
if t_fire > 18.5u
  if t_cross > 0
    let const.fired = const.fired + 1
    let const.delay_500p = (t_fire - t_cross)*1e9
  end
end

* 5 pA slope through the threshold and back, 10 mV either side
alterparam slope = 333.3
alterparam vhigh = 0.51
alterparam vlow = 0.49
alterparam tramp = 5u
reset
tran 20n 126u 0 50n
let half = v(VDD)[0]/2
let t_cross = -1
let t_fire = -1
meas tran t_cross when v(INT)=$&threshold fall=1
meas tran t_fire when v(FIRE)=$&half rise=1
if t_fire > 5u
  if t_cross > 0
    let const.fired = const.fired + 1
    let const.delay_5p = (t_fire - t_cross)*1e6
  end
end
meas tran supply avg i(vsupply) from=5u to=125u
let const.i_5p = -supply*1e9
let t_release = -1
meas tran t_release when v(FIRE)=$&half fall=1
if t_release > t_fire
  if t_fire > 0
    meas tran level_up find v(INT) at=t_release
    meas tran level_down find v(INT) at=t_fire
    let const.hysteresis = (level_up - level_down)*1000
  end
end

* power-up: 5 us in power-down, first crossing 2 us after PD falls
alterparam slope = 333.3k
alterparam vhigh = 0.55
alterparam vlow = -1
alterparam tpd = 5u
alterparam tramp = 6.85u
reset
tran 1n 8u 0 1n
let half = v(VDD)[0]/2
meas tran supply avg i(vsupply) from=3u to=5u
let const.i_pd = -supply*1e9
let t_fire = -1
meas tran t_fire when v(FIRE)=$&half rise=1
if t_fire > 5u
  meas tran level find v(INT) at=t_fire
  let const.fired = const.fired + 1
  let const.level_power = level
end

* figures
setplot const
let burst_shift = 100
let power_shift = 100
let ramp_shift = 100
if level_rest > 0
  if level_burst > 0
    let burst_shift = abs(level_burst - level_rest)*1000
  end
  if level_power > 0
    let power_shift = abs(level_power - level_rest)*1000
  end
  if level_ramp > 0
    let ramp_shift = abs(level_ramp - level_rest)*1000
  end
end
let level_rest_mv = (level_rest - threshold)*1000
let level_burst_mv = (level_burst - threshold)*1000
let level_power_mv = (level_power - threshold)*1000
echo "delay_5n_ns = $&delay_5n"
echo "delay_500p_ns = $&delay_500p"
echo "delay_5p_us = $&delay_5p"
echo "i_5p_na = $&i_5p"
echo "i_pd_na = $&i_pd"
echo "hysteresis_mv = $&hysteresis"
echo "level_rest_mv = $&level_rest_mv"
echo "level_burst_mv = $&level_burst_mv"
echo "level_power_mv = $&level_power_mv"
echo "burst_shift_mv = $&burst_shift"
echo "power_shift_mv = $&power_shift"
echo "burst_ramp_shift_mv = $&ramp_shift"
echo "ramps_fired = $&fired"
.endc
.end
