# Monostable

The retriggerable monostable turns FIRE into the injector phases PHI1 and PHI2 and the count pulse CNT. One cycle runs fill (PHI1 high), spill (PHI1 low, PHI2 high) and transfer (PHI2 low), and the cell rests with PHI1 low and PHI2 high. A set-reset latch (RUN) holds a started cycle. A res_xhigh_po resistor RT charges the timing node T, which carries a two-unit cap_mim_m3_1 array CT, and three inverters on T end the spill, end the transfer and tell that T is reset. Spill and transfer are therefore cut from one ramp. The fill is timed by a second res_xhigh_po RF charging an nfet gate capacitor CF, and T is held in reset during the fill, so the ramp of a retriggered cycle starts from the same 0 V as an isolated one.

| device | type | drain | gate | source | W/L (um) | role |
|---|---|---|---|---|---|---|
| RT | res_xhigh_po | DRV | | T | 0.35/25.2 | timing resistor, body on VSS |
| CT | cap_mim_m3_1 | T (top) | | VSS (bottom) | 3.5 x 3.5, 2 units | timing capacitor |
| MR | nfet | T | RDb | VSS | 2.0/0.15 | T reset, on at rest and during the fill |
| MRN, MRP | nfet, pfet | READY | T | VSS, VDD | 1.26/0.15, 0.84/0.25 | detector R: T is reset |
| MAN, MAP | nfet, pfet | DAb | T | VSS, VDD | 0.42/1, 0.42/1 | detector A: end of the spill |
| MBN, MBP | nfet, pfet | DBb | T | VSS, VDD | 0.42/4.9, 1.26/0.25 | detector B: end of the transfer |
| IN, IP, BN, BP | inverters | FIREb, START | FIRE, FIREb | | 0.42/0.15, 0.84/0.25 | FIRE buffer |
| PN, PP | inverter | PDb | PD | | 0.42/0.15, 0.84/0.25 | PD inverter |
| SN1 to SN3, SP1 to SP3 | NAND3 | Sb | START, READY, PDb | | 0.84/0.15, 0.84/0.25 | start |
| LN1, LN2, LP1, LP2 | NAND2 | RUN | Sb, X | | 0.84/0.15, 0.84/0.25 | latch, set side |
| XN1 to XN3, XP1 to XP3 | NAND3 | X | RUN, DBb, PDb | | 0.42/0.15, 0.84/0.25 | latch, reset side |
| D1N, D1P | inverter | D1 | RUN | | 0.42/0.15, 0.84/0.25 | RUN inverted |
| GN, GP | inverter | FD | D1 | | 0.42/0.15, 0.84/0.25 | fill resistor driver |
| RF | res_xhigh_po | FD | | F | 0.35/15.9 | fill resistor, body on VSS |
| CF | nfet | VSS | F | VSS | 2/2 | fill capacitor |
| FR | nfet | F | D1 | VSS | 0.84/0.15 | F reset while RUN is low |
| D2N, D2P | inverter | D2 | F | | 0.84/0.3, 2 x 0.84/0.5 | end of the fill |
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

At rest RUN is low, RDb is high, MR holds T at VSS, FR holds F at VSS, and DRV and FD are low, so neither resistor carries current. When FIRE rises and READY is high, the start gate sets RUN. PHI1 rises at once, FR opens and FD charges CF through RF. When F crosses the threshold of the D2 inverter, DRV rises and RDb falls, so PHI1 falls, MR opens and DRV charges T through RT, and the spill starts with T at 0 V. When T crosses detector A's threshold (0.78 V at tt, 0.43 VDD), Y rises and PHI2 falls, which starts the transfer. When T crosses detector B's threshold (1.02 V at tt, 0.57 VDD), X rises, PHI2 returns high and RUN is cleared. D1 rises, DRV falls, RDb turns MR on and T is discharged in a few hundred picoseconds, while FR discharges F. READY rises once T has fallen to about 0.1 V, and a FIRE still high sets RUN again, so the next fill begins 0.9 ns (ff) to 1.9 ns (ss) after PHI2 has risen, 1.3 ns at tt (TAU_MONO less fill, spill and transfer under Results). This gap keeps PHI1 from filling the strip while T3 is still on. During the fill MR keeps T at 0 V for 4 ns, so the ramp of a retriggered cycle starts from the same level as an isolated one.

The latch can be set only while READY is high and cleared only while T is above detector B's threshold, so its set and reset inputs are never active together. RUN is cleared before MR discharges T, because MR's gate comes from RUN through D1, DRV and RDb. A reset switch driven from X instead was tried and lost the race: T fell below detector B's threshold before RUN had flipped, and the latch stayed set.

PD clears the latch through the reset side and blocks the start gate, so with PD high the cell rests, a running cycle is cut, and the operating point of a testbench that starts with PD high is defined. In the pixel PD is tied low and FIRE is the only start condition. With PD low the latch has a metastable operating point (RUN near 0.8 V), which ngspice can find, and a cell powered up there runs one cycle and then rests.

## Timing

The fill, spill and transfer widths are 4, 12 and 6 ns at tt on the extracted layout. Spill and transfer follow R times C, which the kit's R and C corners move by +35 % at ss (R high +15 %, C high +17 %) and -27 % at ff, and the fill follows RF times CF, which moves less because a gate capacitor has no C corner. The gate delays in every edge move by about +60 % at ss. With FIRE held high the cell restarts every TAU_MONO = fill + spill + transfer + gap, where the gap from PHI2 rising to the next PHI1 is about 1.3 ns at tt. The period is therefore 23.3 ns at tt and 32.3 ns at ss, and the budget's 30 ns at tt could not be kept together with at most 34 ns at ss.

## Layout

`python3 blocks/monostable/layout.py` writes build/gds/monostable.gds. The gates are drawn by primitives/logic.py in two rows from the net tables at the top of the script, row B along the bottom edge and row A above a three-track metal1 channel, with every net local to one row on metal2 on that row's far side. Row A holds everything on T, F, FD and DRV, so these slow nodes stay off the channel. Both resistors (primitives/passives.py, xhigh_resistor) sit at the left edge with their heads at the top, and the MiM array (mim_array, two 3.5 x 3.5 um units) lies over row A on metal3 and metal4 with its top plate landing on T's track. VDD and VSS run on metal1 rails along the top and bottom edges. The cell is 313 um2 (monostable.area_um2 in `signoff run signoff/pixel.toml`). The lengths of RT, RF and MBN were tuned on the extracted layout at tt and are constants at the top of the script, with the same values in the schematic.

## Testbenches

cace/benches/monostable.sp loads PHI1 and PHI2 with the injector (INT held at 0.5 V) and CNT with 5 fF, releases PD at 50 ns and drives FIRE with 10 ns pulses at 100 and 300 ns, a high level from 500 to 640 ns and a pulse at 900 ns with PD raised again at 880 ns. It prints the widths of the isolated cycle at 100 ns (fill_ns, spill_ns, transfer_ns), those of the third cycle with FIRE held (fill_re_ns and so on), width_diff_ns (the larger of the spill and the transfer difference), tau_mono_ns (the mean period from the second to the fourth start with FIRE held), delay_ns (FIRE to PHI1), phase_order, edge_errors (a pulse without a start, a start after a pulse has fallen or before the first pulse), pd_cycles (starts with PD high), cycle_charge_fc (supply charge of the isolated cycle above the rest current), i_rest_na, and R and C of copies of RT and CT at the drawn size (r_kohm, c_ff). A missing edge leaves a failing value. cace/benches/mono_injector.sp drives the injector from the monostable into 100 fF on INT, released from a holding source at 0.5 ns, and takes each packet as C * dV between the instants 0.5 ns before successive transfers, with C from an AC probe of INT: two isolated cycles give q_isolated_e, and the second and third cycles of a burst with FIRE held give q_retriggered_e.

The rows stand in signoff/monostable.inc.toml, which signoff/pixel.toml includes:

| row | figure | limit |
|---|---|---|
| mono_tau | monostable.tau_mono_ns | at most 34 ns |
| mono_width_match | monostable.width_diff_ns | at most 0.1 ns |
| mono_edge | monostable.edge_errors | at most 0 |
| mono_phase_order | monostable.phase_order | at least 1 |
| mono_pd_rest | monostable.pd_cycles | at most 0 |
| mono_packet_match | mono_injector.q_diff_pct | at most 0.5 % |

## Results

Extracted layout, from `signoff run signoff/pixel.toml`:

| corner | fill | spill | transfer | spill / transfer | TAU_MONO | width_diff_ns | delay | R | C | cycle charge |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 3.95 ns | 12.01 ns | 6.02 ns | 2.00 | 23.26 ns | 0.0024 | 0.71 ns | 185.6 kohm | 53.29 fF | 461 fC |
| ss, 85 C, 1.62 V | 5.19 ns | 16.59 ns | 8.56 ns | 1.94 | 32.26 ns | 0.0057 | 1.07 ns | 213.5 kohm | 62.55 fF | 426 fC |
| ff, -40 C, 1.98 V | 2.99 ns | 8.64 ns | 4.02 ns | 2.15 | 16.51 ns | 0.0050 | 0.48 ns | 157.8 kohm | 44.99 fF | 499 fC |

| corner | q_isolated_e | q_retriggered_e | q_diff_pct |
|---|---|---|---|
| tt | 2008.5 | 2008.9 | 0.022 |
| ss | 1907.1 | 1907.6 | 0.023 |
| ff | 2156.8 | 2160.8 | 0.183 |

Every row is met at every corner, with edge_errors, pd_cycles and phase_order at 0, 0 and 1. The rest current is 0.21 to 0.35 nA. At the 5 pA packet rate (about 15.6 kHz) the cycle charge amounts to 6.6 to 7.8 nA, above the plan's 5 nA line for switching, which is no limit. ss leaves 1.74 ns to the 34 ns row.

The faults tests/faults/monostable_long_resistor.patch (RT lengthened to 120 um in the schematic and the layout) and tests/faults/monostable_wrong_edge.patch (the start gate on FIREb) are caught by mono_tau and mono_edge in `signoff run signoff/pixel.toml`.

## Hand model

blocks/pixel/model.py computes R and C of RT, CT, RF and CF from the kit's parameter files, with the resistor bodies' temperature coefficient that ngspice drops, and TAU_MONO as the sum of one period's edges (`make model MODEL_ARGS=--monostable`). tests/test_model.py compares it with hand calculations and with the monostable bench on the schematic at every corner. On the schematic the model gives TAU_MONO within 3 % of the bench, and its fill is 22 to 28 % long (a listed miss in the tests). With the coefficient, TAU_MONO at tt is 20.2 ns at -40 C and 16.2 ns at 85 C against 17.9 and 18.3 ns in the simulator's view, and the longest is 29.5 ns at ss and -40 C (26.1 ns simulated), all from the schematic. On the extracted layout the wiring adds about 30 % to the period.

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K), so the simulated R is the same at -40, 27 and 85 C.

## Sizing

`signoff sim signoff/pixel.toml monostable` on the extracted layout, tuned to 4, 12 and 6 ns at tt each time:

| step | fill | TAU_MONO at tt | TAU_MONO at ss | fill at ss / tt |
|---|---|---|---|---|
| fill from two skewed inverters (nfet 0.42/2.2, pfet 0.42/3) | 3.90 ns | 23.06 ns | 33.03 ns | 1.61 |
| fill from RF and CF | 4.01 ns | 23.30 ns | 32.69 ns | 1.41 |
| D2 enlarged to 0.84/0.3 and 2 x 0.84/0.5 um (drawn) | 3.95 ns | 23.26 ns | 32.26 ns | 1.31 |

Over 30 fixed-seed mismatch samples at tt on the extracted layout (`signoff sim signoff/pixel.toml monostable --samples 30`) TAU_MONO had a sigma of 0.28 ns with the inverter delay and 0.44 ns with the first RC fill, of which 0.37 ns came from the fill. A 20 mV shift of the D2 inverter's input moved the fill by 0.12 ns and 2 % on RF by 0.055 ns, and 12 samples with D2 at four times its area cut the fill's sigma from 0.31 to 0.08 ns. The drawn cell has a TAU_MONO sigma of 0.24 ns (fill 0.09, spill 0.23, transfer 0.22 ns, now mostly RT's own mismatch of 1.6 %), about 0.33 ns at ss, so 3 sigma stays inside the 1.74 ns left to the row. The largest width_diff_ns over the samples is 0.0096 ns. Stronger start and latch stacks, a faster detector R and a larger reset switch had already cut the gap from 1.3 to 1.0 ns on the schematic. A second reset switch on T driven from X, which would have started the reset one gate earlier, lost the race described under Operation at tt and ff.

## Crossings

`signoff sim blocks/monostable/study/crossings.toml monostable` and `... mono_injector`, on the extracted layout:

| crossing | fill | spill | transfer | spill / transfer | TAU_MONO | width_diff_ns | q_isolated_e | q_diff_pct |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, R and C high | 5.56 ns | 17.82 ns | 6.01 ns | 2.96 | 31.54 ns | 0.0060 | 2142.2 | 0.117 |
| ff, 85 C, 1.62 V, R and C low | 3.74 ns | 10.09 ns | 6.02 ns | 1.68 | 21.17 ns | 0.0015 | 1958.7 | 0.123 |
| ss, 85 C, 1.62 V, R and C low | 4.34 ns | 11.26 ns | 6.21 ns | 1.81 | 23.70 ns | 0.0044 | 2056.6 | 0.140 |
| ff, -40 C, 1.98 V, R and C high | 3.71 ns | 13.10 ns | 5.83 ns | 2.25 | 23.52 ns | 0.0024 | 2037.1 | 0.163 |

Every row is met at every crossing. The packet with the injector stays between 1959 and 2142 e.

## Open

The ratio of spill to transfer holds within 2.00 to 2.15 over the corners but moves from 1.68 to 2.96 over the crossings, because detector B's threshold falls in the cold (0.73 V at -40 C against 0.88 V at 85 C at tt in the hand model), while detector A's hardly moves. The two thresholds come from inverters of different ratio, not from one reference, so the ratio follows temperature. The packet with the injector still stays within 1959 to 2142 e at the crossings.

The 34 ns row leaves 1.74 ns at ss on the extracted layout, 5 %, and 3 sigma of mismatch there is about 1.0 ns. With the coefficient that ngspice drops, the hand model puts TAU_MONO at ss and -40 C about 13 % above its simulated value, and the row's margin to the budget's 30 ns is there for that.

A cycle draws 426 to 499 fC from VDD, 6.6 to 7.8 nA at the 5 pA packet rate, over the plan's 5 nA line for switching. Most of it is the crowbar current of the detectors and of the D2 inverter while T and F ramp, and CF's charge.

With PD low, the latch has a metastable operating point that ngspice can find at the start of a transient, and the cell then runs one cycle before it rests. The monostable's benches start with PD high. The pixel ties PD low, so its benches start with a clamped INT, where such a cycle does no harm, or set the latch's operating point.

The bench prints R and C of the timing element only, not of RF and CF. The cell is 313 um2, and row B has about 7 um of empty row because CF's 9.6 um sets row A's length.
