comparator offset and rest supply from a DC sweep of INT

.param vref=0.5
xdut INT VREF VBP PD HOLD FIRE VDD 0 comparator

vsupply VDD 0 {vdd}
vref VREF 0 {vref}
vpd PD 0 0
vhold HOLD 0 0
vint INT 0 0.6

* bias generator of the column, outside the cell
vgen VDDG 0 {vdd}
igen VBP 0 100n
xgen VBP VBP VDDG VDDG sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8

.control
set num_threads=1

* set before the first analysis, so that they live in the const plot
let rest = 1000
let half = 0
let trip_down = -1

* rest supply, INT 100 mV above the threshold
op
let const.rest = -i(vsupply)*1e9
let const.half = v(VDD)/2

* INT swept down through the threshold
dc vint 0.6 0.4 -0.1m
let down = -1
meas dc down when v(FIRE)=$&half rise=1
let const.trip_down = down

setplot const
let offset = 1000
if trip_down > 0
  let offset = (trip_down - 0.5)*1000
end
echo "i_rest_na = $&rest"
echo "offset_mv = $&offset"
.endc
.end
