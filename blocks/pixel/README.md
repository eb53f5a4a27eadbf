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

The same file models the retrigger period TAU_MONO of the monostable and the saturation current Q0 / TAU_MONO of eq. (7). Device sizes and nets are read from blocks/monostable/monostable.sch. R of the timing resistor RT (res_xhigh_po) and C of the MiM CT (cap_mim_m3_1) are the kit's own expressions from models_resistors.spice and models_capacitors.spice, evaluated for the drawn W and L with the parameters_res and parameters_cap files of the corner's R and C setting in signoff/pixel.limits.toml (nom at tt, high at ss, low at ff). The resistor carries the tc1 and tc2 of its body and heads about tnom = 25 C. ngspice drops the body's coefficient because the body resistance is an expression, so the model also gives a simulator's view in which only the heads keep theirs. The body coefficient is -2.47e-3 per K, which makes R 17.2 % higher at -40 C and 13.9 % lower at 85 C than ngspice shows.

The timing node T carries the MiM, one end of the resistor's substrate capacitance, the gates of the three detectors and the drain of MR, so tau = R * C_T. TAU_MONO is the sum of the edges of one period from RUN rising: the skewed delay (D1 falls through D1N, D2 rises through D2P), RDb and DRV, the ramp of T to the threshold of detector B, the detector's own delay on that ramp, the latch reset through X, RUN and RDb, the reset of T by MR down to the threshold of detector R, and the latch set through READY, Sb and RUN. Fill, spill, transfer and the gap to the next fill are the differences of the same edges. The saturation current takes Q0 from the injector model at the spill and transfer that the monostable model gives at the same condition.

The monostable model makes the following approximations:

- Every gate adds Cox * Wcv * Lcv and the overlap of both edges, as in strong inversion. This overstates the NMOS gates on T, which are depleted for most of the ramp (MBN alone adds 19 fF of the 88 fF on T at tt).
- Every diffusion adds its junction at a reverse bias of VDD / 2 and the overlap of its edge.
- Drain currents are the EKV interpolation in saturation, I = 2 n mu Cox (Weff / Leff) UT^2 ln^2(1 + exp((VGS - VT) / (2 n UT))), with VT from vth0, the k3 narrow-width term and kt1, and n from nfactor, all at zero source-bulk bias. Mobility degradation, velocity saturation and DIBL are dropped.
- A detector switches where its NMOS and PMOS currents are equal with T on both gates. Its delay is the time for the difference of the two currents to move its output by VDD / 2 while T keeps ramping.
- Every other edge is a step input. Its delay is the node capacitance times VDD / 2 over the on current of its drive, and a series stack passes 1 / sum(1 / I) of its devices' currents.
- MR discharges T at its on current, and the resistor's current is neglected against it.
- The resistor's voltage and substrate factors are taken at zero bias (about 0.1 % over the ramp), and PHI1, PHI2 and CNT carry only the cell's own devices.

`make model MODEL_ARGS=--monostable` prints R, C, tau, TAU_MONO, the phases and the saturation current at every corner and at -40 and 85 C, with the resistor's coefficient and in the simulator's view. In the simulator's view the model lies within 5 % of the monostable bench on the schematic (`signoff sim signoff/pixel.toml monostable --schematic`):

| corner | R model, bench (kohm) | C_MiM model, bench (fF) | TAU_MONO model, bench (ns) |
|---|---|---|---|
| tt, 27 C | 249.1, 249.08 | 53.29, 53.29 | 22.15, 22.72 |
| ss, 85 C | 286.4, 286.42 | 62.55, 62.55 | 30.75, 32.30 |
| ff, -40 C | 211.7, 211.72 | 44.99, 44.99 | 15.73, 15.62 |

The split between spill and transfer is less certain than their sum. At tt the model gives 13.76 and 4.09 ns against 11.91 and 5.93 ns on the bench, and the saturation current inherits this through Q0, which is 1953 e at the model's phases and 2094 e at the bench's. With the resistor's coefficient applied the model gives:

| condition | TAU_MONO sim (ns) | TAU_MONO (ns) | Q0 (e) | Q0 / TAU_MONO (nA) |
|---|---|---|---|---|
| tt, 27 C | 22.15 | 22.08 | 1955 | 14.19 |
| tt, -40 C | 21.92 | 24.37 | 2042 | 13.43 |
| tt, 85 C | 23.09 | 20.81 | 1905 | 14.67 |
| ss, 85 C | 30.75 | 27.74 | 1948 | 11.25 |
| ss, -40 C | 32.53 | 36.20 | 2080 | 9.21 |
| ff, -40 C | 15.73 | 17.48 | 2006 | 18.39 |
| ff, 85 C | 17.82 | 16.10 | 1875 | 18.67 |

tests/test_model.py works R at every corner and at -40 and 85 C, C of the MiM, C_T, tau and the threshold of detector B from card numbers written in the test. It works every edge of the period from the sizes written in the test and the card constants as read, and the saturation current from the model's Q0 and TAU_MONO. The test schematic is written from the same sizes and checked against the committed one. It compares R, C and TAU_MONO of the committed schematic with the bench figures above, and requires TAU_MONO within 15 %. That tolerance leaves room for the approximations and still catches a factor of 2, a lost fill delay (a sixth of the period) or the gates on T (a third of C_T).
