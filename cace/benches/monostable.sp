monostable phases, retrigger period, edge, power-down and timing element at the corner

* drawn timing element, the schematic's RT and CT
.param rt_w=0.35 rt_l=25.2 ct_w=3.5 ct_l=3.5 ct_units=2

xdut FIRE PD PHI1 PHI2 CNT VDD 0 monostable
xload PHI1 PHI2 VB1 VB2 INT VDD injector

vsupply VDD 0 {vdd}
vbias1 VB1 0 0.5
vbias2 VB2 0 0.3
vint INT 0 0.5
ccount CNT 0 5f

* PD released at 50 ns and raised again from 880 ns; FIRE pulses of 10 ns at 100, 300 and
* 900 ns (the last inside PD), held high from 500 to 640 ns
vpd PD 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 880n 0 880.2n {vdd})
vfire FIRE 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0
+ 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0
+ 500n 0 500.2n {vdd} 640n {vdd} 640.2n 0
+ 900n 0 900.2n {vdd} 910n {vdd} 910.2n 0)

* copies of the timing element, for its R and C at the corner
xrcopy rtop 0 0 sky130_fd_pr__res_xhigh_po w={rt_w} l={rt_l}
vrcopy rtop 0 dc 1
xccopy ctop 0 sky130_fd_pr__cap_mim_m3_1 w={ct_w} l={ct_l} m={ct_units}
vccopy ctop 0 dc 0 ac 1

.control
set num_threads=1

* failing values first, so that a missing edge leaves them in place
let fill = 0
let spill = 0
let transfer = 0
let fill_re = 100
let spill_re = 100
let transfer_re = 100
let tau_mono = 1000
let delay = 1000
let order = 0
let edge_errors = 100
let pd_cycles = 100
let r_kohm = 0
let cycle_charge = 1000
let i_rest = 1000
let c_ff = 0

op
let const.r_kohm = 1/abs(i(vrcopy))/1000
ac lin 1 1meg 1meg
let const.c_ff = abs(imag(i(vccopy)))/(2*pi*1e6)*1e15

tran 50p 1100n
let half = v(VDD)[0]/2

* isolated cycle after the rise at 100 ns
let fire_up = -1
let fill_up = -1
let fill_down = -1
let transfer_down = -1
let transfer_up = -1
meas tran fire_up when v(FIRE)=$&half rise=1 from=90n
meas tran fill_up when v(PHI1)=$&half rise=1 from=90n
meas tran fill_down when v(PHI1)=$&half fall=1 from=90n
meas tran transfer_down when v(PHI2)=$&half fall=1 from=90n
meas tran transfer_up when v(PHI2)=$&half rise=1 from=90n
if fill_up > fire_up
  if fill_down > fill_up
    if transfer_down > fill_down
      if transfer_up > transfer_down
        let const.order = 1
        let const.delay = (fill_up - fire_up)*1e9
        let const.fill = (fill_down - fill_up)*1e9
        let const.spill = (transfer_down - fill_down)*1e9
        let const.transfer = (transfer_up - transfer_down)*1e9
      end
    end
  end
end

* retriggered cycles with FIRE held from 500 ns: the period from the second to the fourth start,
* widths of the third cycle
let second = -1
let third = -1
let fourth = -1
let re_down = -1
let re_transfer_down = -1
let re_transfer_up = -1
meas tran second when v(PHI1)=$&half rise=2 from=490n to=650n
meas tran third when v(PHI1)=$&half rise=3 from=490n to=650n
meas tran fourth when v(PHI1)=$&half rise=4 from=490n to=650n
if fourth > third
  if third > second
    if second > 0
      let const.tau_mono = (fourth - second)/2*1e9
      meas tran re_down when v(PHI1)=$&half fall=1 from=$&third
      meas tran re_transfer_down when v(PHI2)=$&half fall=1 from=$&third
      meas tran re_transfer_up when v(PHI2)=$&half rise=1 from=$&third
      let const.fill_re = (re_down - third)*1e9
      let const.spill_re = (re_transfer_down - re_down)*1e9
      let const.transfer_re = (re_transfer_up - re_transfer_down)*1e9
    end
  end
end

* supply: charge of the isolated cycle at 100 ns above the rest current, which is taken over
* 40 ns before the pulse at 300 ns
meas tran rest avg i(vsupply) from=255n to=295n
meas tran drawn integ i(vsupply) from=95n to=195n
let const.i_rest = -rest*1e9
let const.cycle_charge = -(drawn - rest*100n)*1e15

* cycle starts: one in each 10 ns pulse, none after its fall or with PD high; a cell that never
* started a cycle keeps the failing pd_cycles
let const.edge_errors = 0
let const.pd_cycles = 0
compose pulse_starts values 100n 300n
let k = 0
while k < 2
  let start = pulse_starts[k]
  let finish = start + 10.2n
  let after = start + 190n
  let starts = 0
  let later = 0
  meas tran starts when v(PHI1)=$&half rise=1 from=$&start to=$&finish
  meas tran later when v(PHI1)=$&half rise=1 from=$&finish to=$&after
  if starts = 0
    let const.edge_errors = edge_errors + 1
  end
  if later > 0
    let const.edge_errors = edge_errors + 1
  end
  let k = k + 1
end
let early = 0
let blocked = 0
meas tran early when v(PHI1)=$&half rise=1 from=0 to=95n
meas tran blocked when v(PHI1)=$&half rise=1 from=881n to=1100n
if early > 0
  let const.edge_errors = edge_errors + 1
end
if blocked > 0
  let const.pd_cycles = 1
end
if order = 0
  let const.pd_cycles = 100
end

* figures
setplot const
let width_diff = max(abs(spill_re - spill), abs(transfer_re - transfer))
let ratio = spill/max(transfer, 1e-3)
echo "fill_ns = $&fill"
echo "spill_ns = $&spill"
echo "transfer_ns = $&transfer"
echo "spill_to_transfer = $&ratio"
echo "fill_re_ns = $&fill_re"
echo "spill_re_ns = $&spill_re"
echo "transfer_re_ns = $&transfer_re"
echo "width_diff_ns = $&width_diff"
echo "tau_mono_ns = $&tau_mono"
echo "delay_ns = $&delay"
echo "phase_order = $&order"
echo "edge_errors = $&edge_errors"
echo "pd_cycles = $&pd_cycles"
echo "cycle_charge_fc = $&cycle_charge"
echo "i_rest_na = $&i_rest"
echo "r_kohm = $&r_kohm"
echo "c_ff = $&c_ff"
.endc
.end
