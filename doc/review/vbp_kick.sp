vbp disturbance at power-down release, pixels on one column bias line
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 chgtol=1e-19
.param vsup=1.8
vdd vdd 0 {vsup}
vpd pd 0 pwl(0 {vsup} 1u {vsup} 1.001u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.001u {vsup})
vcs cs 0 1.0

* trigger branch switched in the source
.subckt pix_source vdd vbp pd pdb itail
xs1 ts pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xt itail vbp ts vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xl1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xl2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xs2 bs pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xb nd vbp bs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xnl1 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnl2 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends

* trigger branch switched at its gate
.subckt pix_gate vdd vbp pd pdb itail
xs1 ts pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xt itail vbp ts vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xl1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xl2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xb nd bg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xtgn vbp pdb bg 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtgp vbp pd bg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xpu bg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xnl1 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnl2 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends

* trigger branch not switched
.subckt pix_none vdd vbp pd pdb itail
xs1 ts pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xt itail vbp ts vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xl1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xl2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xb nd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xnl1 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnl2 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends

* tail and trigger branch switched in the drain
.subckt pix_drain vdd vbp pd pdb itail
xt td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xs1 itail pd td vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xl1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xl2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xb bd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xs2 nd pd bd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xnl1 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnl2 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends

* one column generator per variant
* the 16 pixels are written out because ngspice ignored m=16 on these
* instances and simulated a single pixel
xgen_source vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias_source vbp_source 0 100n
cwire_source vbp_source 0 50f
xsource1 vdd vbp_source pd pdb cs pix_source
xsource2 vdd vbp_source pd pdb cs pix_source
xsource3 vdd vbp_source pd pdb cs pix_source
xsource4 vdd vbp_source pd pdb cs pix_source
xsource5 vdd vbp_source pd pdb cs pix_source
xsource6 vdd vbp_source pd pdb cs pix_source
xsource7 vdd vbp_source pd pdb cs pix_source
xsource8 vdd vbp_source pd pdb cs pix_source
xsource9 vdd vbp_source pd pdb cs pix_source
xsource10 vdd vbp_source pd pdb cs pix_source
xsource11 vdd vbp_source pd pdb cs pix_source
xsource12 vdd vbp_source pd pdb cs pix_source
xsource13 vdd vbp_source pd pdb cs pix_source
xsource14 vdd vbp_source pd pdb cs pix_source
xsource15 vdd vbp_source pd pdb cs pix_source
xsource16 vdd vbp_source pd pdb cs pix_source

xgen_gate vbp_gate vbp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias_gate vbp_gate 0 100n
cwire_gate vbp_gate 0 50f
xgate1 vdd vbp_gate pd pdb cs pix_gate
xgate2 vdd vbp_gate pd pdb cs pix_gate
xgate3 vdd vbp_gate pd pdb cs pix_gate
xgate4 vdd vbp_gate pd pdb cs pix_gate
xgate5 vdd vbp_gate pd pdb cs pix_gate
xgate6 vdd vbp_gate pd pdb cs pix_gate
xgate7 vdd vbp_gate pd pdb cs pix_gate
xgate8 vdd vbp_gate pd pdb cs pix_gate
xgate9 vdd vbp_gate pd pdb cs pix_gate
xgate10 vdd vbp_gate pd pdb cs pix_gate
xgate11 vdd vbp_gate pd pdb cs pix_gate
xgate12 vdd vbp_gate pd pdb cs pix_gate
xgate13 vdd vbp_gate pd pdb cs pix_gate
xgate14 vdd vbp_gate pd pdb cs pix_gate
xgate15 vdd vbp_gate pd pdb cs pix_gate
xgate16 vdd vbp_gate pd pdb cs pix_gate

xgen_none vbp_none vbp_none vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias_none vbp_none 0 100n
cwire_none vbp_none 0 50f
xnone1 vdd vbp_none pd pdb cs pix_none
xnone2 vdd vbp_none pd pdb cs pix_none
xnone3 vdd vbp_none pd pdb cs pix_none
xnone4 vdd vbp_none pd pdb cs pix_none
xnone5 vdd vbp_none pd pdb cs pix_none
xnone6 vdd vbp_none pd pdb cs pix_none
xnone7 vdd vbp_none pd pdb cs pix_none
xnone8 vdd vbp_none pd pdb cs pix_none
xnone9 vdd vbp_none pd pdb cs pix_none
xnone10 vdd vbp_none pd pdb cs pix_none
xnone11 vdd vbp_none pd pdb cs pix_none
xnone12 vdd vbp_none pd pdb cs pix_none
xnone13 vdd vbp_none pd pdb cs pix_none
xnone14 vdd vbp_none pd pdb cs pix_none
xnone15 vdd vbp_none pd pdb cs pix_none
xnone16 vdd vbp_none pd pdb cs pix_none

xgen_drain vbp_drain vbp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias_drain vbp_drain 0 100n
cwire_drain vbp_drain 0 50f
xdrain1 vdd vbp_drain pd pdb cs pix_drain
xdrain2 vdd vbp_drain pd pdb cs pix_drain
xdrain3 vdd vbp_drain pd pdb cs pix_drain
xdrain4 vdd vbp_drain pd pdb cs pix_drain
xdrain5 vdd vbp_drain pd pdb cs pix_drain
xdrain6 vdd vbp_drain pd pdb cs pix_drain
xdrain7 vdd vbp_drain pd pdb cs pix_drain
xdrain8 vdd vbp_drain pd pdb cs pix_drain
xdrain9 vdd vbp_drain pd pdb cs pix_drain
xdrain10 vdd vbp_drain pd pdb cs pix_drain
xdrain11 vdd vbp_drain pd pdb cs pix_drain
xdrain12 vdd vbp_drain pd pdb cs pix_drain
xdrain13 vdd vbp_drain pd pdb cs pix_drain
xdrain14 vdd vbp_drain pd pdb cs pix_drain
xdrain15 vdd vbp_drain pd pdb cs pix_drain
xdrain16 vdd vbp_drain pd pdb cs pix_drain

xgen_single vbp_single vbp_single vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias_single vbp_single 0 100n
cwire_single vbp_single 0 50f
xsingle vdd vbp_single pd pdb cs pix_source

.control
set num_threads=1
set temp=27
tran 1n 12u 0 2n
foreach column source gate none drain single
  meas tran vbp_pd find v(vbp_$column) at=0.99u
  meas tran vbp_min min v(vbp_$column) from=1u to=12u
  meas tran vbp_max max v(vbp_$column) from=1u to=12u
  meas tran vbp_end find v(vbp_$column) at=12u
  if vbp_max - vbp_pd > vbp_pd - vbp_min
    let direction = 1
  else
    let direction = -1
  end
  let level_1mv = vbp_end + 1e-3 * direction
  let level_036mv = vbp_end + 0.36e-3 * direction
  meas tran t_1mv when v(vbp_$column)=level_1mv cross=last
  meas tran t_036mv when v(vbp_$column)=level_036mv cross=last
  echo "RESULT $column vbp_pd=$&vbp_pd min=$&vbp_min max=$&vbp_max end=$&vbp_end t_1mV=$&t_1mv t_0.36mV=$&t_036mv" >> vbp.out
end
quit
.endc
.end
