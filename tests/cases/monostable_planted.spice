* planted monostable: the phases are windows on the time since the start of a burst, taken modulo
* the period, so every edge lies a known time after the start; cycles after the first of a burst
* (retriggered) can add re_spill and re_transfer, in ns, to the spill and the transfer
.subckt monostable FIRE PD PHI1 PHI2 CNT VDD VSS delay=0.7 fill=4.4 spill=11.7 transfer=6.3 period=29
+ re_spill=0 re_transfer=0 falling=0 retrigger=1 pd_gate=1 swapped=0 stuck=0
.param fill_at={swapped > 0 ? delay + transfer + spill : delay}
.param transfer_at={swapped > 0 ? delay : delay + fill + spill}
.param edge_cell={falling > 0 || retrigger < 1 ? 1 : 0}
.param level_cell={falling > 0 || retrigger < 1 ? 0 : 1}

* trigger level of FIRE, low for a cell that starts on its fall
btrigger trigger VSS v=(({falling} > 0 ? v(VDD) - v(FIRE) : v(FIRE)) > 0.5*v(VDD)
+ && !({pd_gate} > 0 && v(PD) > 0.5*v(VDD))) ? 1 : 0

* armed by the opposite level while idle and cleared by a start; only edge cells need it
barmed VSS armed i=v(run) > 0.5 ? -50u*v(armed)
+ : ((({falling} > 0 ? v(FIRE) : v(VDD) - v(FIRE)) > 0.5*v(VDD)) ? 50u*(1 - v(armed)) : 0)
carmed armed VSS 1f
rarmed armed VSS 1e14

* start of a burst
bset set VSS v=(v(run) < 0.5 && v(trigger) > 0.5 && {stuck} < 1 && ({edge_cell} < 1 || v(armed) > 0.5))
+ ? 1 : 0

* time in ns, tracked with a lag of 20 ps while idle and held from the start
bstamp VSS stamp i=(v(set) > 0.5 || v(run) > 0.5) ? 0 : 50u*(time*1e9 - v(stamp))
cstamp stamp VSS 1f
rstamp stamp VSS 1e14
belapsed elapsed VSS v=max(time*1e9 - v(stamp) - 0.02, 0)
bphase phase VSS v=v(elapsed) - {period}*floor(v(elapsed)/{period})

* burst latch: set by a start, cleared in the last 50 ps of a cycle unless the trigger level holds
brun VSS run i=v(set) > 0.5 ? 50u*(1 - v(run))
+ : ((v(phase) > {period} - 0.05 && ({level_cell} < 1 || v(trigger) < 0.5)) ? -50u*v(run)
+ : (v(run) > 0.5 ? 50u*(1 - v(run)) : -50u*v(run)))
crun run VSS 1f
rrun run VSS 1e14

* phase windows with edges of 0.2 ns centred on their times
bphi1 PHI1 VSS v=v(run) > 0.5 ? v(VDD)*min(max((v(phase) - {fill_at})/0.2 + 0.5, 0), 1)
+ *min(max(({fill_at} + {fill} - v(phase))/0.2 + 0.5, 0), 1) : 0
bphi2 PHI2 VSS v=v(run) > 0.5 ? v(VDD)*(1
+ - min(max((v(phase) - {transfer_at} - {re_spill}*(v(elapsed) > {period}))/0.2 + 0.5, 0), 1)
+ *min(max(({transfer_at} + {re_spill}*(v(elapsed) > {period}) + {transfer} + {re_transfer}*(v(elapsed) > {period})
+ - v(phase))/0.2 + 0.5, 0), 1)) : v(VDD)
ecnt CNT VSS PHI2 VSS 1
.ends
