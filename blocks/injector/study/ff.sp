injector sizing steps at ff, -40 C, 1.98 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.option gmin=1e-15 chgtol=1e-19
.param supply=1.98
.include strip.spice
.include steps.spice
.end
