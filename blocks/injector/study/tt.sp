injector sizing steps at tt, 27 C, 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15 chgtol=1e-19
.param supply=1.8
.include strip.spice
.include steps.spice
.end
