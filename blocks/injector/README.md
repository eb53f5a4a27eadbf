# Injector

The injector returns one charge packet Q0 to the integration node INT for every PHI1 and PHI2 pulse pair. It is one strip of three pfet_01v8 of equal gate length in an n-well at VDD. The two shared diffusions between the gates carry no contact (nets n12 and n23), and only the PHI1 and INT ends are contacted.

| device | gate | drain | source | W/L (um) | role |
|---|---|---|---|---|---|
| T1 | VB1 | n12 | PHI1 | 0.42/0.5 | barrier |
| T2 | VB2 | n23 | n12 | 0.42/0.5 | storage well |
| T3 | PHI2 | INT | n23 | 0.42/0.5 | transfer gate |

The junction values of the schematic are those of the drawn strip. Each bare island is 0.21 um long and is split between its two devices, so each side gets ad = as = W * 0.105 um2 and pd = ps = W + 0.21 um (0.0441 um2 and 0.63 um at W = 0.42 um). A contacted end is 0.265 um long, the least that its contact allows, and gets W * 0.265 um2 and 2 * (0.265 + W) um (0.1113 um2 and 1.37 um). lvs does not compare these values, and the extracted netlist that the rows are judged on carries the drawn ones.

## Ports

| port | direction | use |
|---|---|---|
| PHI1 | input | fill phase, 0 V to VDD, drives the outer diffusion of T1 |
| PHI2 | input | transfer phase, 0 V to VDD, gate of T3 |
| VB1 | bias | barrier gate, 0.50 V |
| VB2 | bias | storage gate, 0.30 V |
| INT | inout | integration node |
| VDD | supply | 1.8 V and n-well |

Bias pins draw no DC current.

## Operation

At rest PHI1 is low and PHI2 is high. During the fill (PHI1 high, 4 ns) the strip fills from PHI1. During the spill (PHI1 low, 12 ns) the strip drains back over the T1 barrier, which leaves Q0 under T2 and on the islands. During the transfer (PHI2 low, 6 ns) the packet moves over T3 into INT. The strip then empties down to the T3 barrier, not down to V_INT, and T2 cuts off above that barrier, so n12 keeps its charge. Both the spill and the transfer end in subthreshold tails, so Q0 depends on their durations, and both must come from one timing element.

At the end of the transfer n12 sits 205 to 229 mV above n23 at every corner and crossing. Lowering VB2 removes this margin, and the packet then loses its dependence on VB2. The VB2 sweep at the end of each study deck (`cd build && ngspice -b ../blocks/injector/study/CORNER.sp`, see Sizing) lowers VB2 from 0.30 V in steps of 40 mV with VB1 = 0.50 V. Down to VB2 = 0.14 V the packet follows VB2 at 9000 to 11150 e/V, within 6 % of the steepest step at every corner. From 0.14 to 0.10 V the slope has fallen by 7 to 15 %, and from 0.10 to 0.06 V by 23 to 31 %, so VB2 = 0.30 V keeps about 0.16 V of margin. At tt the packet changes by about 10 e per mV of VB2 (9820 e/V for VB2 raised by 10 mV in the same deck), which is the handle for re-centring. The extracted layout reads 1994 e at tt, so no re-centring was needed.

## Layout

`python3 blocks/injector/layout.py` writes the Magic script build/injector/injector.tcl and the views build/mag/injector.mag and build/gds/injector.gds. The strip is drawn by the primitive injector_strip with the gate contacts above it and metal1 pads for PHI1 and INT beyond its ends. A closed n-tap ring at VDD encloses the well. Every port is a metal1 pad inside the ring, so the pixel reaches the pads through via1 from metal2. The cell's bounding box in build/gds/injector.gds is 4.31 x 2.665 um, and `signoff run signoff/pixel.toml` prints its area as injector.area_um2 = 11.486 um2. It needs no substrate tap, because it holds no n-diffusion.

## Packet

The testbench cace/benches/injector.sp was run on the extracted layout by `signoff run signoff/pixel.toml` at tt, ss and ff, and at the crossings by `signoff sim blocks/injector/study/crossings.toml injector --corner CORNER`, which uses the same extracted netlist.

| corner | q0_e | halved | doubled | V_INT 0.3 to 0.6 V | c_inj_e_per_v | leak_pa |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 1994 e | 2172 e (+8.9 %) | 1803 e (-9.6 %) | 0.46 % | 9902 | 0.0054 |
| ss, 85 C, 1.62 V | 1972 e | 2155 e (+9.3 %) | 1780 e (-9.7 %) | 0.61 % | 9229 | 0.257 |
| ff, -40 C, 1.98 V | 2094 e | 2249 e (+7.4 %) | 1921 e (-8.2 %) | 0.36 % | 10727 | 0.025 |
| ss, -40 C, 1.62 V | 2388 e | 2518 e (+5.4 %) | 2226 e (-6.8 %) | 0.37 % | 11094 | 0.0005 |
| ff, 85 C, 1.62 V | 1810 e | 1987 e (+9.8 %) | 1630 e (-10.0 %) | 0.65 % | 8925 | 0.257 |
| ss, 85 C, 1.62 V, low R and C | 1972 e | 2155 e | 1780 e | 0.61 % | 9229 | 0.257 |
| ff, -40 C, 1.98 V, high R and C | 2094 e | 2249 e | 1921 e | 0.36 % | 10727 | 0.025 |

Halved and doubled mean spill and transfer both halved (6 and 3 ns) or both doubled (24 and 12 ns). Every case lies inside 1200 to 2800 e, the extremes being 2518 e (ss at -40 C, halved) and 1630 e (ff at 85 C, doubled). The R and C corners do not move the injector, because it holds no resistor or capacitor. The coarse step (0.1 ns) agreed with the fine one (0.02 ns) within 0.05 %.

The packet falls by 8925 to 11094 e/V of VB2 around 0.30 V, which is 83 to 104 % of C_INJ = Cox * W * L of T2 in eq. (5). With toxe = 4.23 nm and epsrox = 3.9 from the kit's tt pfet_01v8 card, Cox is 8.16 fF/um2, and C_INJ is 1.71 fF (10700 e/V) at 0.42/0.5 um. The ss and ff cards move toxe to 4.384 and 4.076 nm, or by -3.5 and +3.8 % in Cox, which the row does not follow. The slope is largest at ss and -40 C and smallest at ff and 85 C, the same order as the packet.

The rows of the injector stand in signoff/injector.inc.toml with its bench, the library and spice options in signoff/library.inc.toml, and both signoff/pixel.toml and the crossings study include the two files. They hold the packet, the packet with both phases halved and with both doubled to the 1200 to 2800 e range of q0_range at every corner, the two steps to 0.2 %, the V_INT change to 1 %, the spread that q0_deviation allows the whole pixel, and the VB2 slope to 8025 to 13375 e/V, 10700 e/V within 25 %. A packet that rises with VB2 gives a negative slope and fails that row. The leakage is printed only.

The leakage at 85 C is almost all sidewall current of the contacted INT end of T3, and by itself it exceeds the pixel's net budget of 0.25 pA. It must be balanced at the pixel level by MDI's n+ drain, which leaks the other way.

The hand model (`make model`, which runs it at tt with VB1, VB2 and V_INT taken from the `.param` line of cace/benches/injector.sp) gives 2092 e at tt, 4.9 % above the extracted testbench. It carries neither the separate current and charge offsets of the kit's pfet cards nor the mobility field terms, and its spill and transfer tails are weaker than the simulated ones.

## Sizing

The first study of the strip assumed larger junctions (0.126 and 0.088 um2 per side) and read 2537 e at tt. With junctions near those of the drawn strip the same point gives 1887 e, so the island charge weighs heavily in Q0. The study strip (blocks/injector/study/strip.spice) splits each bare island as drawn but gives each contacted end 0.29 um, 0.025 um more than the layout. The extracted layout reads 1994 e at tt against 1970 e for step 12 on that strip. Step 1 below is that starting point, and the later steps were centred near 2000 e at tt with VB2 (step 12 rounded to 10 mV). The T2 share is the packet increase when T2's width is doubled (its junctions scaled by the same rule), over the packet. The packet is taken as the charge into a source-held INT over the second cycle at a 0.02 ns step, which reads about 0.7 % above the testbench's C * dV. Every step was run with `cd build && ngspice -b ../blocks/injector/study/CORNER.sp`, for CORNER in tt, ss, ff, ss_cold (-40 C, 1.62 V) and ff_hot (85 C, 1.62 V). The decks are run from build/ because at some corners the model check of BSIM4 writes bsim4v5.out into the working folder.

| step | T1 W (um) | L (um) | VB1 (V) | VB2 (V) | tt | ss | ff | ss, -40 C | ff, 85 C | T2 share | V_INT change | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.42 | 0.5 | 0.45 | 0.250 | 1887 | 1862 | 1978 | 2274 | 1707 | 82 to 103 % | 0.68 % | 165 mV |
| 2 | 0.42 | 0.25 | 0.55 | 0.188 | 2001 | 2058 | 2000 | 2465 | 1785 | 79 to 97 % | 2.94 % | 113 mV |
| 3 | 1.0 | 0.25 | 0.55 | 0.192 | 2000 | 2144 | 2007 | 2369 | 1977 | 66 to 87 % | 2.36 % | 128 mV |
| 4 | 1.0 | 0.25 | 0.65 | 0.317 | 1996 | 2176 | 1969 | 2357 | 1999 | 64 to 86 % | 2.26 % | 229 mV |
| 5 | 2.0 | 0.25 | 0.55 | 0.275 | 2002 | 2099 | 2072 | 2358 | 1981 | 54 to 74 % | 2.05 % | 206 mV |
| 6 | 1.0 | 0.35 | 0.55 | 0.317 | 1996 | 2072 | 1989 | 2412 | 1907 | 67 to 77 % | 1.06 % | 230 mV |
| 7 | 0.42 | 0.4 | 0.50 | 0.249 | 1996 | 1993 | 2070 | 2415 | 1792 | 81 to 88 % | 0.91 % | 164 mV |
| 8 | 1.0 | 0.5 | 0.45 | 0.278 | 1998 | 1869 | 2265 | 2389 | 1854 | 67 to 85 % | 0.63 % | 199 mV |
| 9 | 0.7 | 0.5 | 0.45 | 0.262 | 1996 | 1882 | 2219 | 2347 | 1852 | 74 to 92 % | 0.66 % | 181 mV |
| 10 | 1.0 | 0.5 | 0.40 | 0.221 | 1998 | 1850 | 2277 | 2400 | 1843 | 69 to 87 % | 0.66 % | 152 mV |
| 11 | 0.42 | 0.5 | 0.45 | 0.239 | 1994 | 1962 | 2095 | 2395 | 1805 | 83 to 102 % | 0.65 % | 155 mV |
| 12 | 0.42 | 0.5 | 0.50 | 0.300 | 1970 | 1955 | 2067 | 2359 | 1789 | 80 to 100 % | 0.69 % | 205 mV |

Packets are in electrons. T2 and T3 are 0.42 um wide in every step. The V_INT change is the largest spread over 0.3, 0.5 and 0.6 V, and the margin is the smallest n12 to n23 difference at the end of the transfer, both over the five cases.

A common length of 0.25 um (steps 2 to 5) lowers the mismatch, but the drain of T3 then moves its barrier, and Q0 changes by 2 to 3 % over V_INT. At 0.35 and 0.4 um this is still about 1 %. At 0.5 um it stays under 0.7 %. A wider T1 (steps 8 to 10) gains less than one point of mismatch, because the narrow-width threshold of T2 no longer cancels that of T1, which lifts ff 13 % above tt and takes the T2 share down to 67 % there. A wide T1 also makes n12 a stepped island whose junction split only the extraction can give. Step 12 was chosen. It keeps one uniform strip, a T2 share of at least 80 % and a margin of at least 205 mV, and VB1 was raised from 0.45 to 0.50 V for that margin at a cost of about 2 points of share.

| step 12 | Q0 | halved | doubled | T2 doubled | T2 share | V_INT change | margin |
|---|---|---|---|---|---|---|---|
| tt | 1970 e | 2164 e | 1766 e | 3761 e | 91 % | 0.49 % | 216 mV |
| ss | 1955 e | 2153 e | 1747 e | 3902 e | 100 % | 0.50 % | 205 mV |
| ff | 2067 e | 2229 e | 1883 e | 3727 e | 80 % | 0.38 % | 229 mV |
| ss, -40 C | 2359 e | 2505 e | 2188 e | 4401 e | 87 % | 0.36 % | 225 mV |
| ff, 85 C | 1789 e | 1982 e | 1593 e | 3404 e | 90 % | 0.69 % | 208 mV |

With T2's width doubled the packet lies above 2800 e at every corner, so that fault is caught at tt, ss and ff. The fault tests/faults/injector_t2_doubled.patch draws T2 0.84 um wide in the schematic and the layout, and `signoff run signoff/pixel.toml` reports it caught by the row inj_q0_range. The hand model measures the share differently, as T2's channel charge alone against the whole packet, and gives 61 % at tt, 55 % at ss and 69 % at ff at the chosen size.

## Mismatch

The kit gives pfet_01v8 a threshold mismatch of 5.856 mV um per device (sw_mm_vth0_sky130_fd_pr__pfet_01v8), which is 12.8 mV at 0.42/0.5 um. A threshold shift of T1 or T2 moves the spill level directly, so

sigma(Q0)/Q0 = A_VT * sqrt(1/A_T1 + 1/A_T2) / (VB1 - VB2) = 5.856 mV um * sqrt(2 / 0.21 um2) / 0.2 V = 9.0 %

for the chosen size. The packet's own sensitivities to VB1, VB2 and the PHI2 low level (for T3), weighted by the threshold mismatch of each device, give 9.1 to 10.1 % over the five cases. Fixed-seed mismatch samples at tt (`cd build && ngspice -b ../blocks/injector/study/mismatch.sp`, setseed and reset) gave:

| attempt | size | samples | mean | sigma(Q0)/Q0 | formula |
|---|---|---|---|---|---|
| step 3 | T1 1.0/0.25 um, T2 and T3 0.42/0.25 um, VB1 0.55 V, VB2 0.192 V | 30 | 2040 e | 7.3 % | 6.0 % |
| step 8 | T1 1.0/0.5 um, T2 and T3 0.42/0.5 um, VB1 0.45 V, VB2 0.278 V | 30 | 2047 e | 8.5 % | 8.9 % |
| step 12 | all 0.42/0.5 um, VB1 0.50 V, VB2 0.30 V | 30 | 2025 e | 9.9 % | 9.0 % |
| step 12 | as above | 100 | 1998 e | 9.2 % | 9.0 % |

The testbench under signoff's seeds 1 to 30 (`signoff sim blocks/injector/study/crossings.toml injector --corner tt --samples 30`, sample standard deviation of q0_e over the 30 run logs) read a mean of 1975 e and sigma(Q0)/Q0 = 10.9 % on the extracted layout, and 1959 e and 13.0 % on the schematic (the same command with --schematic).

The 2 % stretch row is out of reach in this kit. Q0 = Cox * A_T2 * (VB1 - VB2) fixes A_T2 * (VB1 - VB2) near 0.04 um2 V for 2000 e, so the T2 term alone is A_VT * sqrt(A_T2) / 0.04 um2 V. For 2 % that needs A_T2 of 0.019 um2, under the smallest pfet_01v8 (0.063 um2) and under the 0.105 um2 that the 0.25 um leakage rule allows. The best figure (step 3, 7.3 %) fails the V_INT requirement.

## Testbench

cace/benches/injector.sp instantiates the injector with ideal phases (0 V to VDD, 0.3 ns edges, 60 ns period) and ideal biases, and INT on a 100 fF holding capacitor. INT is held at V_INT through 1 mS for the operating point and released at 0.5 ns. Each case runs three cycles in one ngspice process (alterparam and reset). The first cycle brings the strip to its periodic state, and Q0 is the mean of the next two packets, C * dV between rest instants 10 ns after PHI2 returns high. C is the whole INT capacitance from a 1 MHz AC analysis at rest, so the T3 junction and overlap and any extracted wiring are included. At tt c_int_ff reads 100.21 fF on the schematic (`signoff sim signoff/pixel.toml injector --corner tt --schematic`), which puts the junction and overlap at 0.21 fF, and 100.38 fF on the extracted layout (`signoff run signoff/pixel.toml`). The difference is the INT wiring of the extracted netlist, whose capacitors to INT add up to 0.172 fF in the netlist that every corner uses. The leakage is the current of the holding source at the rest operating point with gmin lowered to 1e-18 S for that point, because 1e-15 S across the INT junction adds about 1.3 fA (6.7 fA against 5.4 fA at tt).

| figure | meaning |
|---|---|
| q0_e | packet at 4, 12 and 6 ns, V_INT near 0.5 V, 0.02 ns maximum step |
| q0_coarse_e | the same at 0.1 ns |
| q0_step_diff_pct | abs(q0_e - q0_coarse_e) / q0_e |
| q0_halved_e, q0_doubled_e | spill and transfer both halved, both doubled |
| phase_halved_pct, phase_doubled_pct | absolute change against q0_e |
| vint_change_pct | (max - min) / mean over V_INT of 0.3, 0.4, 0.5 and 0.6 V |
| c_inj_e_per_v | -(Q0 at VB2 = 0.31 V - Q0 at 0.29 V) / 0.02 V, positive when the packet falls as VB2 rises |
| leak_pa | current into INT at rest (PHI1 low, PHI2 high), positive into INT |
| c_int_ff | INT capacitance used for C * dV |
| packets, warmup_cycles | packets averaged per case (2) and cycles dropped before them (1) |

The two VB2 cases shift VB2 by -10 and +10 mV through the parameter vb2_offset, so the nominal bias stays in the deck's first .param line. A packet whose rest instants are not found stays at 0, and every figure built on it prints 100 %, or 0 e/V for c_inj_e_per_v. The searches rest_start and rest_end may fail in that way and are listed in the bench's may_fail. One corner takes about 6 s under signoff sim (5.8 to 6.5 s over the five corners of the crossings study), and the deck that signoff writes for tt (build/signoff/pixel/spec/injector/tt/run.sp) takes 3.8 s in plain ngspice.

The step figure is tested in tests/test_injector_bench.py with planted currents that follow the fourth power of PHI2's fall or its mirror image, so that the trapezoidal steps over each 0.3 ns edge overestimate or underestimate the charge. The fine packets must lie within 0.05 % of the hand values (1942.9 and 2057.1 e), and the coarse ones more than 0.1 % away on the side that the curvature gives. The test applies each of the planted bench bugs tests/faults/injector_bench_coarse_reuse.patch (the coarse figure read from the fine case) and tests/faults/injector_bench_coarse_step.patch (the coarse case run at 0.02 ns) to a copy of the bench and requires that check to fail on it.

The packet was compared with a current integral into a source-held INT on the same netlist (`make netlists`, then `cd build && ngspice -b ../blocks/injector/study/crosscheck.sp`). The integral read 1970.8 e at a 0.02 ns step and 1975.8 e at 2 ps, against 1956.9 e from the testbench at tt. The integral of a held source's current carries a step-dependent error, while C * dV moved by 0.02 % between 0.02 and 0.1 ns.
