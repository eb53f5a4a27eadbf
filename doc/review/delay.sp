charging current from vbp for the clamp delay
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 chgtol=1e-19
vdd vdd 0 1.8
xgen vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
ibias vbp 0 100n
vm4 d4 dd 0
xa d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
vm20 d20 dd 0
xb d20 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
vm50 d50 dd 0
xc d50 vbp mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xc2 mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
vdd2 dd 0 0.9
.control
set num_threads=1
set corner = tt
foreach t -40 27 85
 foreach v 1.62 1.8 1.98
  set temp=$t
  alter vdd dc=$v
  op
  echo "$corner T=$t V=$v vbp=$&v(vbp) i_042_4=$&i(vm4) i_042_20=$&i(vm20) i_042_2x20=$&i(vm50)" >> delay.out
 end
end
quit
.endc
.end
