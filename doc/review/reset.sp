delay capacitor reset by a pd pulse, ss 85 C 1.62 V
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-15 chgtol=1e-19
vpd pd 0 pwl(0 0 10n 0 10.1n 1.62 {10.1n+w} 1.62 {10.2n+w} 0)
.param w=1u
c1 a 0 50f ic=1.62
xr1 a pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c2 b 0 50f ic=1.62
xr2 b pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
.control
set num_threads=1
set temp=85
foreach w 1u 20n 5n 2n 1n
  alterparam w=$w
  reset
  tran 0.01n 1.2u uic
  meas tran va find v(a) at=1.15u
  meas tran vb find v(b) at=1.15u
  echo "pd width $w: l=0.15 left $&va V, l=1 left $&vb V" >> reset.out
end
quit
.endc
.end
