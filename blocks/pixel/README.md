# Pixel

## Hand model

The hand model (blocks/pixel/model.py) computes the injector packet Q0 and the pixel period Q0 / I_DET. It starts from eq. (5) of Peizerat et al., "Pixel-level A/D conversion: comparison of two charge packets counting techniques", section IV, which gives Q0 = Cox * W2 * L2 * (VB1 - VB2). To this it adds the junction and overlap charge of the islands n12 (between T1 and T2) and n23 (between T2 and T3) and the subthreshold tails of the spill and the transfer. The sizes and diffusion nets of T1, T2 and T3 are read from blocks/injector/injector.sch, and the constants from the binned pfet_01v8 cards of the corner's section of the kit's combined model library under $PDK_ROOT. Nothing is fitted to simulation.

VB1, VB2 and V_INT are read from the `.param vb1 vb2 vint` line of cace/benches/injector.sp unless they are given, so the model runs at the testbench's biases. The model stops with an error when that line is missing, gives a bias twice, or gives a value that is not a plain number.

`make model` runs the model at tt from the project's virtual environment. Options are passed in MODEL_ARGS, for example `make model MODEL_ARGS="--corner ss --spill 6 --transfer 3"`.

| option | default |
|---|---|
| --corner | tt at 1.80 V and 27 C (ss is 1.62 V and 85 C, ff is 1.98 V and -40 C) |
| --vb1, --vb2, --vint (V) | the bench's `.param` line |
| --vdd (V), --temp (C) | the corner's |
| --spill, --transfer (ns) | 12 and 6 |
| --idet (nA) | 5 |
| --schematic, --bench | blocks/injector/injector.sch, cace/benches/injector.sp |
| --pdk-root, --kit | $PDK_ROOT, $PDK |
| --monostable | prints the monostable tables below instead of Q0 |
| --monostable-schematic, --limits | blocks/monostable/monostable.sch, signoff/pixel.limits.toml |

The model accepts -40 to 125 C and a VDD of 1.6 to 2.0 V, and requires 0 < VB2 < VB1 < VDD, positive phase times and I_DET, and a V_INT at least 0.1 V below the barrier of T3. It prints Q0 split by store (T2 channel, n12 island, n23 island, overlaps and the PHI2 kick) and by level (the packet between the barrier levels and the three subthreshold tails), eq. (5) alone, the barrier and end levels, the T2 share and the period.

The model makes the following approximations:

- A gate at VG sets the barrier level V_P = VG + |VTP(VDD - V_P)|, with |VTP(Vsb)| = |vth0 + delvto| + k1 (sqrt(phis + Vsb) - sqrt(phis)) + (k3 - k3b Vsb) toxe phis / (Weff + w0) + kt1 (T / Tnom - 1), and vth0, k1 and kt1 taken from the bin. The k2, kt2, short-channel and DIBL terms are dropped, which together amount to about 20 mV at L = 0.5 um. The surface potential is phis = 0.4 + UT(Tnom) ln(ndep / ni) + phin with ni = 1.45e10 cm^-3.
- Channel charge and current follow one charge-based (EKV) description, so the barrier of the current and the threshold of the charge coincide. The normalised charge q is given by (V - V_P) / UT = 2 q + ln q. The channel holds 2 n Cox UT q per unit area and carries I_spec (q_s^2 + q_s - q_d^2 - q_d), where I_spec = 2 n mu Cox (Weff / Leff) UT^2 and mu = u0 (T / Tnom)^ute.
- The separate current and charge offsets of the cards (voff, voffcv, noff) and the field terms of the mobility (ua, ub, uc) are not carried. Far below its barrier a node discharged through a fixed gate falls by UT ln(10) per decade of time, because the body effect cancels n.
- The slope factor is n = 1 + nfactor eps_si / (Xdep Cox), taken at each device's barrier level. The cit and cdsc terms are dropped, as they are below 0.2 % of n.
- Cox = epsrox eps0 / toxe. The corners move the oxide only in cgso, cgdo and cgsl and leave u0 unchanged, because the kit's deltox and mulu0 lines are commented out.
- The islands are p+ junctions in the n-well at VDD with area, sidewall and gate-edge terms as in BSIM4 (the sidewall perimeter excludes the gate edge when permod = 1), each scaled by (1 + Vr / pb)^-m with its temperature coefficients. The cards give source values only, which BSIM4 also uses for the drain.
- Each diffusion edge under a gate has the bias-independent overlap (cgso + cgsl + cf) Wcv.
- The fill leaves the strip at VDD. During the spill T2 is on, so the strip discharges as one node through T1 into PHI1 at 0 V. The transfer starts with PHI2 stepping from VDD to 0 V, which kicks n23 down through the overlap of T3. Then n12 discharges through T2 into n23, and n23 through T3 into INT.
- The channel charge of T2 is split evenly between its two ends. The channel charge of T1 and T3 is left out, and the phases are ideal steps.

Each part of Q0 is the change of one store between the end of the spill and the end of the transfer. The subthreshold tails are the charge moved beyond the barrier levels, by the spill below V_P1 and by the transfer below V_P2 (n12 and T2) and below V_P3 (n23).

tests/test_model.py compares the card constants, the barrier levels, every part and tail of Q0, a fixed-capacitance discharge through T1 at 27, 85 and -40 C, and the temperature terms with values worked from the card numbers in the test. It also runs the model on the committed schematic at tt and requires Q0 to lie between 3.9 and 5.9 % above the 1994 e of the extracted testbench (`signoff run signoff/pixel.toml`, figure injector.q0_e).

## Monostable model

The same file models the retrigger period TAU_MONO of the monostable and the saturation current Q0 / TAU_MONO of eq. (7). Device sizes and nets are read from blocks/monostable/monostable.sch. R of the timing resistor RT and of the fill resistor RF (both res_xhigh_po) and C of the MiM CT (cap_mim_m3_1) are the kit's own expressions from models_resistors.spice and models_capacitors.spice, evaluated for the drawn W and L with the parameters_res and parameters_cap files of the corner's R and C setting in signoff/pixel.limits.toml (nom at tt, high at ss, low at ff). Both resistors carry the tc1 and tc2 of their bodies and heads about tnom = 25 C. ngspice drops the body's coefficient because the body resistance is an expression, so the model also gives a simulator's view in which only the heads keep theirs. The body coefficient is -2.47e-3 per K, which makes R 17.2 % higher at -40 C and 13.8 % lower at 85 C than ngspice shows.

The timing node T carries the MiM, one end of RT's substrate capacitance, the gates of the three detectors and the drain of MR, so tau = R * C_T. The fill node F carries the gate of CF (an nfet_01v8 used as a capacitor, 34 fF of the 37 fF on F at tt), one end of RF's substrate capacitance, the gates of the F inverter (D2N, D2P) and the drain of FR, so tau_F = R_F * C_F. FR holds F at 0 V while RUN is low.

TAU_MONO is the sum of the edges of one period from RUN rising:

- D1 falling and FD rising
- the ramp of F through RF to the threshold of the F inverter, and that inverter's own delay on the ramp (D2 falling)
- DRV rising through the NOR of D1 and D2
- the ramp of T to the threshold of detector B, and the detector's own delay on that ramp
- the latch reset through X and RUN, then D1 rising, DRV falling and RDb rising
- the reset of T by MR down to the threshold of detector R
- the latch set through READY, Sb and RUN

Fill, spill, transfer and the gap to the next fill are the differences of the same edges. PHI1 falls through the NAND of RUN and RDb after RDb falls, and the spill runs from there while T ramps from DRV rising. The saturation current takes Q0 from the injector model at the spill and transfer that the monostable model gives at the same condition.

The monostable model makes the following approximations:

- Every gate adds Cox * Wcv * Lcv and the overlap of both edges, as in strong inversion. This overstates the NMOS gates on T, which are depleted for most of the ramp (MBN alone adds 16 fF of the 85 fF on T at tt), and the gate of CF until F reaches its threshold.
- Every diffusion adds its junction at a reverse bias of VDD / 2 and the overlap of its edge.
- Drain currents are the EKV interpolation in saturation, I = 2 n mu Cox (Weff / Leff) UT^2 ln^2(1 + exp((VGS - VT) / (2 n UT))), with VT from vth0, the k3 narrow-width term and kt1, and n from nfactor, all at zero source-bulk bias. Mobility degradation, velocity saturation and DIBL are dropped.
- A detector (A, B and R on T, the F inverter on F) switches where its NMOS and PMOS currents are equal with the ramp on both gates. Its delay is the time for the difference of the two currents to move its output by VDD / 2 while the ramp goes on.
- Every other edge is a step input. Its delay is the node capacitance times VDD / 2 over the on current of its drive, and a series stack passes 1 / sum(1 / I) of its devices' currents.
- F starts each fill from 0 V, and T and F rise as single RC ramps from the midpoint of DRV and FD.
- T stops rising when DRV falls and decays through RT until RDb rises. MR then discharges T at its on current, and the resistor's current is neglected against it.
- The resistors' voltage and substrate factors are taken at zero bias (about 0.1 % over the ramp), and PHI1, PHI2 and CNT carry only the cell's own devices.

`make model MODEL_ARGS=--monostable` prints R, C and tau of both RC elements, TAU_MONO, the phases and the saturation current at every corner and at -40 and 85 C, with the resistors' coefficient and in the simulator's view. In the simulator's view the model lies within 3 % of the monostable bench on the schematic in TAU_MONO (`signoff sim signoff/pixel.toml monostable --schematic`, run with RT at 0.35/25.2 um, RF at 0.35/15.9 um, MBN at 0.42/4.9 um and the F inverter at 0.84/0.3 and 2 x 0.84/0.5 um):

| corner | R model, bench (kohm) | C_MiM model, bench (fF) | fill model, bench (ns) | TAU_MONO model, bench (ns) |
|---|---|---|---|---|
| tt, 27 C | 185.7, 185.65 | 53.29, 53.29 | 3.52, 2.81 | 17.78, 17.68 |
| ss, 85 C | 213.5, 213.47 | 62.55, 62.55 | 4.44, 3.64 | 23.96, 24.42 |
| ff, -40 C | 157.8, 157.80 | 44.99, 44.99 | 2.75, 2.16 | 12.95, 12.58 |

The fill is 22 to 28 % long in the model, because the F inverter's gates count at full oxide capacitance while F stays below their threshold, and the split between spill and transfer is less certain than their sum: at tt the model gives 10.47 and 2.93 ns against 9.57 and 4.54 ns on the bench. With the resistors' coefficient applied the model gives:

| condition | TAU_MONO sim (ns) | TAU_MONO (ns) | fill (ns) | Q0 (e) | Q0 / TAU_MONO (nA) |
|---|---|---|---|---|---|
| tt, 27 C | 17.78 | 17.71 | 3.50 | 2027 | 18.33 |
| tt, -40 C | 17.88 | 20.18 | 4.17 | 2080 | 16.52 |
| tt, 85 C | 18.30 | 16.24 | 3.07 | 2000 | 19.73 |
| ss, 85 C | 23.96 | 21.23 | 3.94 | 2031 | 15.33 |
| ss, -40 C | 26.05 | 29.46 | 5.96 | 2100 | 11.42 |
| ff, -40 C | 12.95 | 14.59 | 3.10 | 2057 | 22.60 |
| ff, 85 C | 14.27 | 12.71 | 2.45 | 1981 | 24.97 |

tests/test_model.py works R of RT and RF at every corner and at -40 and 85 C, C of the MiM, C_T, C_F, both time constants and the threshold of detector B from card numbers written in the test. It works every edge of the period, including the ramp of F and the delay of the F inverter, from the sizes written in the test and the card constants as read, and the saturation current from the model's Q0 and TAU_MONO. The test schematic is written from its own sizes and compared with the committed one by devices, kinds and nets only, because the sizes are retuned on the extracted layout. The committed schematic is compared with the bench figures above, which must be recorded again whenever its sizes change. R and C must agree within 0.1 %, and TAU_MONO within 15 %. The fill's comparison at 15 % stands as a listed miss (a strict expected failure) since the F inverter was enlarged. That tolerance leaves room for the approximations and still catches a factor of 2, a lost fill delay (which leaves TAU_MONO 16 to 19 % short), the gates on T (a third of C_T) or a fill without CF (0.84 ns against 2.95 ns at tt before the F inverter was enlarged).
