vbp disturbance at power-down release, pixels on one column bias line
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-15 chgtol=1e-19
.param vsup=1.62
vdd vdd 0 {vsup}
vpd pd 0 pwl(0 {vsup} 1u {vsup} 1.001u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.001u {vsup})
vcs cs 0 1.0

* column bias generator
xgen vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias vbp 0 100n
cwire vbp 0 50f

.subckt pix vdd vbp pd pdb itail
* tail, switch in the source or in the drain
xs1 ts pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xt itail vbp ts vdd sky130_fd_pr__pfet_01v8 w=1 l=4
*DRN xt td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
*DRN xs1 itail pd td vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
* trigger pmos limits, gate only
xl1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xl2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
* trigger static branch: M0 source switch, M1 gate switch, M2 unswitched, M3 drain switch
*M0 xs2 bs pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
*M0 xb nd vbp bs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xb nd bg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
xtgn vbp pdb bg 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtgp vbp pd bg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xpu bg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
*M2 xb nd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
*M3 xb bd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6
*M3 xs2 nd pd bd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
xd nd nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xnl1 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnl2 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends

x1 vdd vbp pd pdb cs pix
x2 vdd vbp pd pdb cs pix
x3 vdd vbp pd pdb cs pix
x4 vdd vbp pd pdb cs pix
x5 vdd vbp pd pdb cs pix
x6 vdd vbp pd pdb cs pix
x7 vdd vbp pd pdb cs pix
x8 vdd vbp pd pdb cs pix
x9 vdd vbp pd pdb cs pix
x10 vdd vbp pd pdb cs pix
x11 vdd vbp pd pdb cs pix
x12 vdd vbp pd pdb cs pix
x13 vdd vbp pd pdb cs pix
x14 vdd vbp pd pdb cs pix
x15 vdd vbp pd pdb cs pix
x16 vdd vbp pd pdb cs pix

.control
set num_threads=1
set temp=85
tran 1n 12u 0 2n
meas tran vbp_pd find v(vbp) at=0.99u
meas tran vbp_min min v(vbp) from=1u to=12u
meas tran vbp_max max v(vbp) from=1u to=12u
meas tran vbp_end find v(vbp) at=12u
let lvl1 = vbp_end+1e-3*1
let lvl03 = vbp_end+0.36e-3*1
meas tran t1 when v(vbp)=lvl1 cross=last
meas tran t03 when v(vbp)=lvl03 cross=last
echo "RESULT ss 85 1.62 mode=1 16pix vbp_pd=$&vbp_pd min=$&vbp_min max=$&vbp_max end=$&vbp_end t_1mV=$&t1 t_0.36mV=$&t03" >> vbp.out
quit
.endc
.end
