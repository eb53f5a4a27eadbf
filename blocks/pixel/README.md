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
