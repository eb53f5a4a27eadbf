# Comparator

The comparator compares the integration node INT with VREF and raises FIRE while INT is below VREF. A PMOS differential pair with a PMOS tail from VBP drives an NMOS mirror load, whose output node out rests near VSS while INT is above VREF and rises on a decision. A two-stage current-starved trigger squares out into FIRE. Every current path of the trigger sits behind a limit whose gate is VBP (p side) or vbn (n side), and vbn comes from one static branch of 12.5 nA. In power-down the tail and that branch are switched off at their sources, out is pulled to VSS and FIRE is held low by HOLD.

| device | type | drain | gate | source | W/L (um) | fingers | role |
|---|---|---|---|---|---|---|---|
| MPT | pfet | vt | PD | VDD | 0.42/0.25 | 1 | tail switch |
| MT | pfet | vs | VBP | vt | 0.42/1 | 8 | tail, a copy of the column's generator |
| M1 | pfet | out | INT | vs | 1.0/0.5 | 2 | pair, middle of ABBA |
| M2 | pfet | dm | VREF | vs | 1.0/0.5 | 2 | pair, ends of ABBA |
| N1 | nfet | dm | dm | VSS | 0.84/1 | 2 | mirror diode, ends of ABBA |
| N2 | nfet | out | dm | VSS | 0.84/1 | 2 | mirror output, middle of ABBA |
| MDP, MDN | pfet, nfet | dm | VDD, VSS | VDD, VSS | 1.0/0.5, 0.84/1 | 2 each | dummies of the pair and the mirror |
| MRH | nfet | out | PD | VSS | 0.42/0.15 | 1 | holds out at rest in power-down |
| MPB | pfet | vb | PD | VDD | 0.42/0.25 | 1 | bias branch switch |
| MB | pfet | vbn | VBP | vb | 0.42/1 | 1 | bias branch, one eighth of the tail |
| MNB | nfet | vbn | vbn | VSS | 0.42/1 | 1 | vbn diode |
| P1L, P1I | pfet | x | VBP, out | VDD | 0.42/1, 0.42/0.25 | 2, 1 | stage 1 pull-up |
| N1I, N1L | nfet | x | out, vbn | VSS | 0.42/0.15, 0.42/0.5 | 1, 16 | stage 1 pull-down |
| PFL, PF | pfet | x | VBP, FIRE | VDD | 0.42/1, 0.42/0.25 | 2, 1 | stage 1 feedback |
| P2L, P2I | pfet | FIRE | VBP, x | VDD | 0.42/1, 0.42/0.25 | 16, 1 | stage 2 pull-up |
| N2I, N2L | nfet | FIRE | x, vbn | VSS | 0.42/0.15, 0.42/0.5 | 1, 8 | stage 2 pull-down |
| MFH | nfet | FIRE | HOLD | VSS | 0.42/0.15 | 1 | FIRE hold |

The series pairs of the trigger are listed drain to source from the output, with the limit at the rail. Every PMOS is at least 0.25 um long. The limits are unit fingers of 0.42 um, because a pfet of 1.68 um width sits in another bin of the kit's models and carries about a quarter of the current per width at the same VBP.

## Ports

| port | direction | use |
|---|---|---|
| INT | input | integration node, gate of M1 |
| VREF | bias | threshold, 0.5 V in the testbenches |
| VBP | bias | gate of the tail and the p limits, from a diode-connected pfet of the tail's size fed by 100 nA |
| PD | input | power-down, active high |
| HOLD | input | FIRE hold, active high; the pixel drives it with CLAMP |
| FIRE | output | high while INT is below VREF |
| VDD, VSS | supply | 1.8 V, ground |

Bias pins draw no DC current. The cell holds no delay element and no ideal element.

## Operation

While INT lies above VREF, M2 carries most of the tail current, N2 sinks more than M1 delivers, and out rests within a few tens of millivolts of VSS. When INT falls through VREF, out rises at the rate that the pair's growing imbalance sets on its 4.5 fF (schematic), and stage 1 switches where N1I carries the 50 nA of P1L and PF (0.56 V on out at tt). Stage 1 pulls x down with up to 400 nA, stage 2 drives FIRE with up to 200 nA, and FIRE turns PF off, which lowers stage 1's threshold to the 25 nA of P1L. The hysteresis on out is therefore about n U_T ln 2, 25 mV by hand, and INT-referred it is that divided by the gain from INT to out. The 1.3 to 1.6 mV printed as hysteresis_mv is mostly the 5 pA ramp's travel during the two delays. When INT returns above VREF, N2 pulls out back to VSS, stage 1 releases x with P1L's 25 nA, and FIRE falls.

Stage 1's p input turns off when out is high, because out then rises to the tail node, less than a pfet threshold below VDD, so the trigger draws no static current in either state, and its crowbar current flows only while out crosses stage 1's threshold. At the 5 pA slope that lasts microseconds but is held to P1L's 25 nA.

With PD high, MPT and MPB cut the tail and the bias branch, vbn falls to VSS and with it the n limits, MRH holds out at VSS, and x rests high. FIRE is then held low only by MFH, whose gate HOLD must be high whenever PD is high (the pixel's CLAMP). When PD falls, vbn charges from MB's 12.5 nA into the gates of MNB and the short n limits, and the decision 2 us later lies within 0.01 mV of the rested one.

## Layout

`python3 blocks/comparator/layout.py` writes build/gds/comparator.gds. Stage 2 lies at the top over an n-tap row, a substrate tap row runs through the middle, and stage 1 lies upside down under it, above the tail, the switches and the bias branch, whose n-tap row forms the bottom edge. The pair (matched_pair) sits under the mirror (diode_pair) with both out drains in one column. Ports are metal1 pads, except VBP and PD, which are on metal2. The nets out, x and dm carry plain labels so that the testbenches can probe them under a layout fault. The cell is 281.82 um2 (comparator.area_um2 in `signoff run signoff/pixel.toml`). The extracted wiring adds 2.39 fF to out, 1.54 fF to x, 3.94 fF to dm, 1.99 fF to FIRE and 9.25 fF to vbn.

## Testbenches

cace/benches/comparator.sp drives INT from an ideal source with ramps of the slopes that 5 nA, 500 pA and 5 pA make on 15 fF (333 V/ms, 33.3 V/ms and 333 V/s) and loads FIRE with 5 fF. VBP comes from a diode-connected pfet of the tail's size fed by 100 nA, from its own supply, so that i(vsupply) is the cell's current alone. Every case starts in power-down and releases PD at 1 us and HOLD at 2 us.

| case | stimulus | figures |
|---|---|---|
| rested | INT 50 mV above VREF, ramp at 5 nA crossing VREF 19 us after PD falls | delay_5n_ns, level_rest_mv |
| burst | the same, then six packets of 27 mV at 30 ns spacing from 22 ns after FIRE rises, with the ramp held from the first packet to 30 ns after the last, then the 5 nA ramp down again | level_burst_mv, burst_shift_mv |
| burst, ramp running | the same with the ramp running through the packets, printed only | burst_ramp_shift_mv |
| 500 pA | ramp crossing at 20 us | delay_500p_ns |
| 5 pA | INT from 10 mV above VREF to 10 mV below and back | delay_5p_us, i_5p_na (mean over the 120 us), hysteresis_mv |
| power-up | 5 us in power-down, then a 5 nA ramp crossing 2 us after PD falls | i_pd_na (mean over the last 2 us of power-down), level_power_mv, power_shift_mv |

A decision counts from the start of its ramp, so a threshold above VREF gives a negative delay, not a missing decision. A missing decision leaves a failing value (delays of 100000 ns or 100 us, shifts of 100 mV, supply 1000 nA) and lowers ramps_fired. In the burst case the packets drive INT and the ramp resumes after them, as at the end of a burst in the pixel, whose monostable keeps injecting until FIRE falls. cace/benches/comparator_dc.sp sweeps INT down in 0.1 mV steps and prints offset_mv, and an operating point 100 mV above VREF gives i_rest_na.

The rows stand in signoff/comparator.inc.toml, which signoff/pixel.toml includes:

| row | figure | limit |
|---|---|---|
| cmp_supply | comparator.i_5p_na | at most 150 nA |
| cmp_power_down | comparator.i_pd_na | at most 1 nA |
| cmp_fire | comparator.ramps_fired | at least 5 (rested, burst, 500 pA, 5 pA, power-up) |
| cmp_level_burst | comparator.burst_shift_mv | at most 2 mV |
| cmp_level_power_up | comparator.power_shift_mv | at most 2 mV |
| cmp_offset (stretch) | comparator_dc.offset_mv, 3 sigma over 30 samples | at most 40 mV, the lower end of VRST - VREF |

The delays are printed only.

## Results

Extracted layout, from `signoff run signoff/pixel.toml` (tt, ss, ff) and `signoff sim blocks/comparator/study/crossings.toml comparator` (the crossings), which uses the same extracted netlist:

| corner | delay 5 nA | delay 500 pA | delay 5 pA | i_5p_na | i_pd_na | level_rest_mv | burst_shift_mv | power_shift_mv | hysteresis_mv | ramps_fired |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 199.5 ns | 467 ns | 6.07 us | 122.8 | 0.0038 | -66.5 | 0.450 | 0.001 | 1.53 | 5 |
| ss, 85 C, 1.62 V | 210.9 ns | 517 ns | 8.72 us | 121.0 | 0.0123 | -70.3 | 0.437 | 0.005 | 1.57 | 5 |
| ff, -40 C, 1.98 V | 183.5 ns | 404 ns | 3.86 us | 122.6 | 0.0075 | -61.1 | 0.894 | 0.001 | 1.33 | 5 |
| ss, -40 C, 1.62 V | 207.0 ns | 477 ns | 8.51 us | 106.7 | 0.0010 | -69.0 | 0.774 | 0.000 | 1.25 | 5 |
| ff, 85 C, 1.62 V | 182.1 ns | 422 ns | 3.14 us | 127.4 | 0.0855 | -60.7 | 0.330 | 0.002 | 1.64 | 5 |

The crossings with the passives against the transistors (ss with low R and C, ff with high R and C) give the ss and ff figures to the last digit, because the cell holds no resistor or capacitor. Every row is met at every corner and crossing. The DC testbench gives an offset of -1.55, -1.75 and -0.75 mV and a rest current of 107.8, 107.5 and 107.3 nA at tt, ss and ff (`signoff sim signoff/pixel.toml comparator_dc --samples 0`). At the trip point out sits near dm, so the 1:1 load's error from unequal drain voltages stays out of the offset. Over 30 fixed-seed mismatch samples at tt on the extracted layout (`signoff sim signoff/pixel.toml comparator_dc`) the offset has a sigma of 9.47 mV, 3 sigma 28.9 mV, which meets the stretch row cmp_offset in `signoff run signoff/pixel.toml`, and the rest current ranges from 80 to 166 nA (sigma 20.5 nA), because the tail and the generator's diode mismatch in moderate inversion.

On the schematic (`signoff sim signoff/pixel.toml comparator --schematic`) the delay at 5 nA is 159.7, 171.6 and 143.8 ns at tt, ss and ff, so the extracted wiring adds about 40 ns.

The fault tests/faults/comparator_tail_fourfold.patch draws the tail with 32 fingers in the schematic and the layout. In a patched copy the testbench reads i_5p_na = 381 nA at tt (`signoff sim signoff/pixel.toml comparator --corner tt`), and `signoff run signoff/pixel.toml` reports the fault caught by cmp_supply.

## Hand checks

tests/test_comparator_bench.py runs the testbenches on the schematic at tt and compares each kind of figure once with an independent figure:

| figure | testbench | independent | how |
|---|---|---|---|
| i_rest_na | 107.5 nA | 112.5 nA | tail 1:1 and bias branch 1:8 of the generator's 100 nA |
| delay_5n_ns | 159.7 ns | 127.0 ns | out(t) = g_m s t^2 / (2 C_out) to stage 1's threshold (C_out 4.47 fF from an AC probe, threshold 0.564 V from a DC sweep, n = 1.3), 100.3 ns, plus x pulled down with 400 nA against 50 nA, 26.7 ns |
| level_rest_mv | -53.23 mV | -53.23 mV | -s * delay_5n_ns |
| i_pd_na | 3.757 pA | 3.754 pA | operating point with PD and HOLD high |
| offset_mv | -1.55 mV | -1.25 mV | mean of INT at FIRE's rise and fall on the 5 pA ramp |

The figures come from plain ngspice with sky130.lib.spice at the drawn sizes, the same values that `signoff sim signoff/pixel.toml comparator --schematic --corner tt` prints. The pair runs at a gm/Id of about 17 /V rather than in weak inversion, so the hand g_m is high by about a factor of 2, while out has already left its rest level at the crossing. The two errors partly cancel, and the hand delay is 20 % short, inside the test's 35 %. Behavioural cells in tests/cases/comparator_planted.spice check that the testbenches read known delays, currents, offsets, hysteresis and decision-level shifts of either sign, and that a stuck FIRE, an undriven INT or a missing cell gives failing values.

## Sizing

The decision level after a burst depends on how far out returns toward VSS before INT crosses VREF again, and that return is set by the capacitance on out and x and by stage 1's pull-up. `python3 blocks/comparator/study/variants.py` writes each sizing step's netlist and runs the comparator testbench on it at tt, ss and ff with plain ngspice. `--added 3` puts 3 fF on out, x and dm, about what wiring adds. The worst of the three corners:

| step | change | delay 5 nA | burst_shift_mv | with 3 fF | burst_ramp_shift_mv | power_shift_mv |
|---|---|---|---|---|---|---|
| first | pair 0.5/0.5, mirror 0.42/1, N1I 1.0/0.15, N1L 8 x 0.42/1, N2L 16 x 0.42/1 | 158.9 ns | 0.83 | 2.53 | 3.65 | 0.31 |
| small_input | N1I 0.42/0.15, N1L 16 x 0.42/1 | 136.1 ns | 0.14 | 0.79 | 0.31 | 0.92 (1.79 with 3 fF) |
| short_limits | N1L 16 x 0.42/0.5, N2L 8 x 0.42/0.5 | 137.7 ns | 0.09 | 0.98 | 0.43 | 0.002 |
| drawn | pair 1.0/0.5, mirror 0.84/1 | 157.0 ns | 0.11 | 1.26 | 2.22 | 0.001 |

A smaller stage 1 input lowers its threshold and the capacitance on out and x. With the n limits at 1 um, vbn carries about 120 fF of gate and takes several microseconds to charge from 12.5 nA after PD falls, which moved the decision 2 us after PD falls by up to 1.8 mV. The last step trades speed for offset. At the drawn size the offset sigma over 30 samples is 11.2 mV on the schematic (`signoff sim signoff/pixel.toml comparator_dc --schematic --samples 30`), whose multiplied devices share one mismatch draw, and 9.47 mV on the extracted layout. A diode clamp on out, a floor on out from a second diode of the bias branch and an NMOS limiter between M1 and out were tried at the small_input sizes, and each made the burst case worse.

## Open

With the ramp running through the six packets (burst_ramp_shift_mv), INT peaks only 34 to 43 mV above VREF on the extracted layout (88 to 96 mV with the ramp held) and FIRE never falls before INT returns, so that case reads the failing 100 mV at every corner (5.9 and 10.2 mV at tt and ss on the schematic). It is printed and gates nothing. In the pixel a burst lasts until FIRE falls, so the comparator's return time sets the burst length and the overshoot of INT instead. The decision at 5 nA comes 180 to 211 ns after the crossing, later than the 150 ns of the plan's behavioural comparator, so INT undershoots VREF by 61 to 70 mV before the first packet. The pixel's first_period and q0_deviation rows will judge both.

The tail current spreads with sigma 19 % over mismatch, and a sample 3 sigma high would draw about 180 nA at the 5 pA slope. The row cmp_supply is judged at the corners only, and the pixel's supply_current row allows 250 nA.
