off-state leakage of single devices
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 chgtol=1e-19
.param vdd=1.8
vdd vdd 0 {vdd}
* pmos off: gate and source at vdd, drain at 0
vp1 vdd p1 0
xp1 0 vdd p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
vp2 vdd p2 0
xp2 0 vdd p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
vp3 vdd p3 0
xp3 0 vdd p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
vp4 vdd p4 0
xp4 0 vdd p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
* nmos off: gate and source at 0, drain at vdd
vn1 vdd n1 0
xn1 n1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vn2 vdd n2 0
xn2 n2 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25
vn3 vdd n3 0
xn3 n3 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
vn4 vdd n4 0
xn4 n4 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
* clamp-like nmos off with small vds (50 mV)
vc1 c1 0 0.55
vc2 c2 0 0.50
vcm c1 c1m 0
xc1 c1m 0 c2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
set corner = tt
foreach t -40 27 85
  foreach v 1.62 1.8 1.98
    set temp=$t
    alter vdd dc=$v
    op
    echo "$corner T=$t V=$v p15=$&i(vp1) p25=$&i(vp2) p50=$&i(vp3) p100=$&i(vp4) n15=$&i(vn1) n25=$&i(vn2) n50=$&i(vn3) n100=$&i(vn4) clamp50mV=$&i(vcm)" >> leak.out
  end
end
quit
.endc
.end
