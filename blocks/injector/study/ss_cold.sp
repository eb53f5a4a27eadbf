injector sizing steps at ss, -40 C, 1.62 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option gmin=1e-15 chgtol=1e-19
.param supply=1.62
.include strip.spice
.include steps.spice
.end
