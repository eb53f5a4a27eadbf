* planted comparator: FIRE rises a fixed time after INT falls below VREF + offset and falls a fixed
* time after it returns, with a supply of i_on (i_off in power-down) and known threshold shifts
.subckt comparator INT VREF VBP PD HOLD FIRE VDD VSS rise=150n fall=10n i_on=100n i_off=2p offset=0
+ hysteresis=0 memory=0 startup=0 stuck=0
bsupply VDD VSS i={i_on} + ({i_off} - {i_on})*v(PD)/v(VDD)

* time since PD fell; the startup shift holds for the first 3.5 us (awake below 2.5 V)
bawake VSS awake i=1u*(1 - v(PD)/v(VDD))*(1 - v(awake)/5) - 1m*v(PD)/v(VDD)*v(awake)
cawake awake VSS 1p

* set once FIRE has been high
bseen VSS seen i=1m*v(FIRE)/v(VDD)*(1 - v(seen))
cseen seen VSS 1p
rseen seen VSS 1e12

* time since FIRE fell; the memory shift waits 100 ns (idle above 0.1 V), so that it moves the next
* decision and not the release
bidle VSS idle i=1u*(1 - v(FIRE)/v(VDD))*(1 - v(idle)/2) - 1m*v(FIRE)/v(VDD)*v(idle)
cidle idle VSS 1p

* decision
bdecide decide VSS v=v(VDD)*(1 - {stuck})*(1 - v(PD)/v(VDD))*(1 - v(HOLD)/v(VDD))
+ *0.5*(1 + tanh((v(VREF) + {offset} + {hysteresis}*v(FIRE)/v(VDD)
+ + {memory}*v(seen)*0.5*(1 + tanh((v(idle) - 0.1)/0.01)) + {startup}*0.5*(1 - tanh((v(awake) - 2.5)/0.1))
+ - v(INT))/1u))

* delay: an RC that crosses half its swing after rise or fall, then a sharp edge
blag VSS lag i=1p*0.6931472*(v(decide) - v(lag))/(v(decide) > v(lag) ? {rise} : {fall})
clag lag VSS 1p
bfire FIRE VSS v=v(VDD)*0.5*(1 + tanh((v(lag)/v(VDD) - 0.5)*100))
.ends
