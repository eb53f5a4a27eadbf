# Monostable

The retriggerable monostable turns FIRE into the injector phases PHI1 and PHI2 and the count pulse CNT. One cycle runs fill (PHI1 high), spill (PHI1 low, PHI2 high) and transfer (PHI2 low), and the cell rests with PHI1 low and PHI2 high. A set-reset latch (RUN) holds a started cycle. A res_xhigh_po resistor RT charges the timing node T, which carries a two-unit cap_mim_m3_1 array CT, and three inverters on T end the spill, end the transfer and tell that T is reset. Spill and transfer are therefore cut from one ramp. The fill is timed by a second res_xhigh_po RF charging an nfet gate capacitor CF, and T is held in reset during the fill, so the ramp of a retriggered cycle starts from the same 0 V as an isolated one.

| device | type | drain | gate | source | W/L (um) | role |
|---|---|---|---|---|---|---|
| RT | res_xhigh_po | DRV | | T | 0.35/28 | timing resistor, body on VSS |
| CT | cap_mim_m3_1 | T (top) | | VSS (bottom) | 3.5 x 3.5, 2 units | timing capacitor |
| MR | nfet | T | RDb | VSS | 2.0/0.15 | T reset, on at rest and during the fill |
| MRN, MRP | nfet, pfet | READY | T | VSS, VDD | 1.26/0.15, 0.84/0.25 | detector R: T is reset |
| MAN, MAP | nfet, pfet | DAb | T | VSS, VDD | 0.42/1, 0.42/1 | detector A: end of the spill |
| MBN, MBP | nfet, pfet | DBb | T | VSS, VDD | 0.42/4.4, 1.26/0.25 | detector B: end of the transfer |
| IN, IP, BN, BP | inverters | FIREb, START | FIRE, FIREb | | 0.42/0.15, 0.84/0.25 | FIRE buffer |
| PN, PP | inverter | PDb | PD | | 0.42/0.15, 0.84/0.25 | PD inverter |
| SN1 to SN3, SP1 to SP3 | NAND3 | Sb | START, READY, PDb | | 0.84/0.15, 0.84/0.25 | start |
| LN1, LN2, LP1, LP2 | NAND2 | RUN | Sb, X | | 0.84/0.15, 0.84/0.25 | latch, set side |
| XN1 to XN3, XP1 to XP3 | NAND3 | X | RUN, DBb, PDb | | 0.42/0.15, 0.84/0.25 | latch, reset side |
| D1N, D1P | inverter | D1 | RUN | | 0.42/0.15, 0.84/0.25 | RUN inverted |
| GN, GP | inverter | FD | D1 | | 0.42/0.15, 0.84/0.25 | fill resistor driver |
| RF | res_xhigh_po | FD | | F | 0.35/20 | fill resistor, body on VSS |
| CF | nfet | VSS | F | VSS | 2/2 | fill capacitor |
| FR | nfet | F | D1 | VSS | 0.84/0.15 | F reset while RUN is low |
| D2N, D2P | inverter | D2 | F | | 0.42/0.15, 0.84/0.25 | end of the fill |
| RN1, RN2, RP1, RP2 | NOR2 | DRV | D1, D2 | | 0.42/0.15, 0.84/0.25 | timing resistor driver |
| DN, DP | inverter | RDb | DRV | | 0.84/0.15, 0.84/0.25 | T reset and fill gate |
| FN1, FN2, FP1, FP2 | NAND2 | P1b | RUN, RDb | | 0.42/0.15, 0.84/0.25 | fill |
| ON, OP | inverter | PHI1 | P1b | | 0.84/0.15, 2 x 0.84/0.25 | PHI1 driver |
| YN1, YN2, YP1, YP2 | NOR2 | Y | X, DAb | | 0.42/0.15, 0.84/0.25 | transfer |
| TN, TP | inverter | PHI2 | Y | | 0.84/0.15, 2 x 0.84/0.25 | PHI2 driver |
| CN, CP | inverter | CNT | Y | | 0.42/0.15, 0.84/0.25 | CNT driver |

Series stacks are listed from the output, in the order drawn. Every PMOS is at least 0.25 um long.

## Ports

| port | direction | use |
|---|---|---|
| FIRE | input | starts a cycle while high, once T is reset |
| PD | input | rest, active high; clears the latch at once, tied low in the pixel |
| PHI1 | output | injector fill phase, T1's outer diffusion |
| PHI2 | output | injector transfer gate T3, low during the transfer |
| CNT | output | a copy of PHI2 for the counter, one low pulse per packet |
| VDD, VSS | supply | 1.8 V, ground |

The internal nets T, RUN and DRV carry labels in the layout so that the testbenches can probe them.

## Operation

At rest RUN is low, RDb is high, MR holds T at VSS, FR holds F at VSS, and DRV and FD are low, so neither resistor carries current. When FIRE rises and READY is high, the start gate sets RUN. PHI1 rises at once, FR opens and FD charges CF through RF. When F crosses the threshold of the D2 inverter, DRV rises and RDb falls, so PHI1 falls, MR opens and DRV charges T through RT, and the spill starts with T at 0 V. When T crosses detector A's threshold (0.78 V at tt, 0.43 VDD), Y rises and PHI2 falls, which starts the transfer. When T crosses detector B's threshold (1.02 V at tt, 0.57 VDD), X rises, PHI2 returns high and RUN is cleared. D1 rises, DRV falls, RDb turns MR on and T is discharged in a few hundred picoseconds, while FR discharges F. READY rises once T has fallen to about 0.1 V, and a FIRE still high sets RUN again, so the next fill begins 1 to 1.4 ns after PHI2 has risen. This gap keeps PHI1 from filling the strip while T3 is still on. During the fill MR keeps T at 0 V for 4 ns, so the ramp of a retriggered cycle starts from the same level as an isolated one.

The latch can be set only while READY is high and cleared only while T is above detector B's threshold, so its set and reset inputs are never active together. RUN is cleared before MR discharges T, because MR's gate comes from RUN through D1, DRV and RDb. A reset switch driven from X instead was tried and lost the race: T fell below detector B's threshold before RUN had flipped, and the latch stayed set.

PD clears the latch through the reset side and blocks the start gate, so with PD high the cell rests, a running cycle is cut, and the operating point of a testbench that starts with PD high is defined. In the pixel PD is tied low and FIRE is the only start condition. With PD low the latch has a metastable operating point (RUN near 0.8 V), which ngspice can find, and a cell powered up there runs one cycle and then rests.

## Timing

The fill, spill and transfer widths are 4, 12 and 6 ns at tt. Spill and transfer scale with R times C, which the kit's R and C corners move by +35 % at ss (R high +15 %, C high +17 %) and -27 % at ff, and the fill and the gap scale with the gate delays (+57 % at ss). With FIRE held high the cell restarts every TAU_MONO = fill + spill + transfer + gap, 22.7 ns at tt and 32.3 ns at ss on the schematic. The 34 ns row therefore leaves about 1.7 ns at ss. The budget's 30 ns at tt could not be kept at the same time as 34 ns at ss, because the ratio between the two is 1.42.

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K), so the simulated R is the same at -40, 27 and 85 C.
