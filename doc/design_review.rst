Design review
=============

The plan of the pixel was reviewed against the specification before any block was drawn. Each finding is carried here with the failing case, its severity, the fix in the design and the test that covers it. Where that test belongs to a part not built yet, the part is named and its row stands in signoff/pending. Findings 1 to 14 quote figures from the plan's review runs, which this repository does not hold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The packet was set by the phase durations rather than by eq. (5). With VB1 - VB2 = 0.1 V and T1 shorter than T2, a spill from 8 to 20 ns moved Q0 by 38 %, and Q0 reached 3483 e at tt and 3763 e at ss, above 2800 e.
     - high
     - T1, T2 and T3 have equal gate lengths, VB1 - VB2 is about 0.2 V or less with T2 near minimum area, and spill and transfer are to be cut from one timing element. The hand model carries the subthreshold terms of spill and transfer.
     - Injector bench (packet with spill and transfer halved and doubled, rows inj_phases_halved and inj_phases_doubled, at every corner); tests/test_model.py. The monostable cuts spill and transfer from one RC ramp, and its bench compares the widths of an isolated and a retriggered cycle (row mono_width_match) and the packet of each with the injector driven by it (row mono_packet_match), at every corner.
   * - 2
     - ngspice's default gmin (1e-12 S on every junction) feeds about 1.5 pA into INT, so q0_deviation fails at 50 pA and period_match at 5 pA. With gmin at 1e-15 S the junctions still leak 0.23 to 0.30 pA each at 85 C.
     - high
     - gmin = 1e-15 in signoff's [spice] options and in every bench. Junctions on INT are kept minimal.
     - Injector bench (leak_pa printed at every corner). The held-INT leakage bench of the whole INT node belongs to the pixel (roadmap:pixel_schematic).
   * - 3
     - At 5 nA the pixel works in bursts, so a first period taken between two packets is 61 % short and a window of ten packets holds one or two gaps.
     - high
     - Every period and packet figure is taken over whole cycles between rising edges of FIRE.
     - Pixel wakeup and periods benches. The first period's sensitivity to the clamp level is recorded at VRST = VREF and at VRST = VREF + 100 mV, without a pass or fail expectation (roadmap:pixel_schematic, roadmap:measure_module).
   * - 4
     - A long-channel clamp kicks INT down by 60 to 170 mV on release, and a wide VRST margin lengthens the first period by 4 to 7 %.
     - high
     - Minimum-length clamp with a half-size dummy in antiphase, VRST - VREF of 40 to 60 mV, MDI at least 4 um long, C_DET = 200 fF in the benches.
     - Pixel wakeup bench at every corner and at ff with the extracted C_INT (roadmap:pixel_schematic, roadmap:pixel_layout).
   * - 5
     - A stuck pixel or a short record crashes the measurement, which signoff counts as no catch, and one fault entry cannot name two rows.
     - medium
     - Fixed stop times from the hand model, counts printed, failing values printed in place of a crash, and the wrong-edge fault names spec:q0_range.
     - The injector and monostable benches print their counts and failing values when a search fails, and tests/test_monostable_bench.py plants a cell that never starts. The wrong-edge fault tests/faults/monostable_wrong_edge.patch is caught by the monostable's row mono_edge and enters again for spec:q0_range with the pixel's q0 bench. Tests of the measure module come with it (roadmap:measure_module).
   * - 6
     - A 1/0.15 um pfet_01v8 leaks 28 nA at ff, 85 C and 1.62 V, so nine such devices break supply_current.
     - medium
     - Every PMOS is at least 0.25 um long.
     - The injector's devices are 0.5 um long. The supply bench at the ff 85 C crossing belongs to the pixel (roadmap:pixel_schematic, roadmap:crossings).
   * - 7
     - Every ngspice run spends 6 to 7 s loading the kit, and the long 5 pA runs at a fine step would exceed 60 minutes on 2 cores.
     - medium
     - Loops inside one ngspice process, a coarse maximum step on the long benches with one fine-step comparison outside CI, and the sign-off time on 2 cores recorded for each change.
     - The injector bench runs all its cases in one process. The sign-off time on 2 cores is recorded in each closing note.
   * - 8
     - ngspice drops the temperature coefficient of res_xhigh_po, so TAU_MONO at -40 C is about 17 % longer than simulated.
     - medium
     - TAU_MONO at most 34 ns simulated at every corner, and the hand model carries the coefficient.
     - Monostable bench (row mono_tau at every corner, R and C printed at each) and the hand model's TAU_MONO with the coefficient at -40 and 85 C (tests/test_model.py).
   * - 9
     - A half-strength reference port on a lightly loaded line swings faster than a column reading a 1.
     - medium
     - The reference line carries the same 16 port loads as the column.
     - Patterns bench on the extracted column (roadmap:column, roadmap:readout_patterns).
   * - 10
     - The FIRE hold was tied to PD while INT stays clamped after PD falls. A comparator output left high by a burst fired the monostable 50 ns after release, and 5 to 6 packets went into the clamped INT.
     - medium
     - The delayed clamp signal releases the FIRE hold and the monostable, and the comparator output is held at rest during power-down.
     - The comparator's HOLD input pulls FIRE low (MFH) and PD holds its output at VSS (MRH); the comparator bench starts in power-down and prints i_pd_na (row cmp_power_down). Wakeup bench with a second release after PD was raised during a burst, counting packets while INT is clamped (roadmap:wakeup_second_frame).
   * - 11
     - A packet taken as the integral of a holding source's current depends on the output step (2236 e at 20 ns against 2547 e at 0.02 ns).
     - medium
     - Packets into a held node are taken as C * dV on a holding capacitor.
     - Injector bench at two maximum steps (row inj_step_agreement, at most 0.2 %).
   * - 12
     - reltol = 1e-5 changed the packet by less than 0.05 % and multiplied run time by three to ten.
     - low
     - reltol stays at its default, gmin and chgtol are set.
     - Sign-off time on 2 cores in each closing note.
   * - 13
     - A static branch from VBP for the trigger's NMOS limits drew 93 nA at 0.5/2 um.
     - low
     - The branch is sized to 25 nA or less and entered in the budget.
     - The branch is one 0.42/1 um pfet from VBP, an eighth of the tail (12.5 nA by hand, 107.3 to 107.8 nA for tail and branch together on the extracted layout). Comparator row cmp_supply, 121 to 123 nA at the 5 pA slope on the extracted layout.
   * - 14
     - The clamp delay had no source, and as an RC of res_xhigh_po and MiM it needs about 500 um2 of MiM.
     - low
     - A current from VBP into a small capacitor, reset by PD.
     - Pixel area row and wakeup bench (roadmap:pixel_layout, roadmap:pixel_schematic).
   * - 15
     - No bench enters power-down from a running pixel. A pixel that releases FIRE and the monostable with PD itself passes a wakeup bench that starts from a DC point, yet in the second frame a comparator output left high by a burst counts packets into the clamped INT. A delay capacitor that a short PD pulse does not fully reset escapes in the same way.
     - high
     - The wakeup bench runs at 5 nA first, raises PD during a burst, holds it for the shortest power-down (1 us) and releases it again. PHI2 falling edges between the clamp closing and opening are counted and must be 0 (an own row of the pixel).
     - Pixel wakeup bench (roadmap:wakeup_second_frame).
   * - 16
     - Power-down current is never measured. PD stops only the tail, while the trigger's 25 nA branch from VBP and the delay's charging current flow on, and a pixel whose tail never switches off would meet every row.
     - medium
     - PD also cuts the trigger's bias branch and the delay's charging current. A supply bench with PD high bounds the VDD current by the 10 nA leakage budget (an own row of the pixel).
     - Pixel supply bench in power-down (roadmap:pd_supply_bench).
   * - 17
     - The four read-out patterns cannot tell rows of equal parity apart, so swapped read selects of rows 2 and 4, or a write select that also writes another row of the same parity, read 0 errors in 64 bits.
     - medium
     - The patterns bench adds the four row-address bits and their complements and writes each pattern into all 16 rows before reading any.
     - Patterns bench on the extracted column (roadmap:readout_patterns).

Review of the power-down and read-out changes
---------------------------------------------

Findings 15 to 17 come from a second reading of the plan, without simulation, and changed it: PD also cuts the trigger's bias branch and the delay's charging current, a supply bench runs with PD high, the wakeup bench enters power-down from a running pixel, and the patterns bench adds the row-address patterns. The changed plan then went to a fresh review that was given only the specification and the changed plan. It worked concrete cases with short ngspice runs on the kit models, with device sizes of its own because no pixel schematic exists yet. Its decks are kept in doc/review/ and listed below. Its findings and the rules now held for the parts that will carry them follow the list. None of these parts is built yet, so every row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - file
     - content
     - run
   * - vbp_kick.sp
     - VBP of one column generator (a 1/4 um pfet_01v8 at 100 nA) released from power-down at 1 us. Four columns of 16 pixels have the trigger's branch switched in the source (mode 0), at its gate (mode 1), not switched (mode 2), and the tail and the branch switched in the drain (mode 3). A fifth column holds one pixel of mode 0.
     - ``python3 doc/review/corner_runs.py vbp_kick > doc/review/vbp_summary.txt``
   * - vbp_summary.txt
     - Kick and settling times of VBP for each column at tt (27 C, 1.8 V), ss (85 C, 1.62 V) and ff (-40 C, 1.98 V).
     - as above
   * - delay.sp
     - Charging current from VBP through 0.42 um wide pfet_01v8 devices of 4 um, 20 um and two of 20 um in series, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V.
     - ``python3 doc/review/corner_runs.py delay``
   * - leak.sp
     - Off-state current of 1 um wide pfet_01v8 and nfet_01v8 devices 0.15, 0.25, 0.5 and 1 um long at full drain voltage, and of a 0.42/0.15 um nfet_01v8 clamp at 50 mV, at the same temperatures and supplies.
     - ``python3 doc/review/corner_runs.py leak``
   * - reset.sp
     - A 50 fF delay capacitor charged to 1.62 V and reset through a 0.42/0.15 um or a 0.42/1 um nfet_01v8 by PD pulses of 1 us down to 1 ns, at ss, 85 C and 1.62 V.
     - ``ngspice -b reset.sp`` in a run folder
   * - patterns_faults.py
     - 922 read-out faults of a 16-row column run against the patterns in ascending and in alternating order, with each row read once or twice.
     - ``python3 doc/review/patterns_faults.py``

The templates vbp_kick.sp, delay.sp and leak.sp are written for tt. corner_runs.py writes one deck for each corner, marked as generated, into its own run folder under build/review/, runs ngspice on it with one thread and stops on a run that ends in error or prints an empty value. delay.sp does not run at ss, because ngspice's BSIM4 parameter check rejects the kit's ss model of the 0.42/20 um pfet_01v8 (Pclm is negative), so its currents are known at tt and ff only.

In vbp_summary.txt the kick is the larger deviation of VBP, with its sign, from its value just before release, and t_1mV and t_0.36mV are the times from the release after which VBP stays within 1 mV and 0.36 mV of its value at 12 us. The file is the output of the command above.

The read-out pattern set holds 12 patterns, of which 10 are distinct, because the two checkerboards equal the address-bit-0 pattern and its complement. Written in ascending order and read once, 136 of the 922 faults read no error (120 writes that also write a higher row and 16 reads that flip their own cell). With complements written in descending order 16 escape, and with every row also read twice none does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Cutting the trigger's branch at PD doubles the kick on the shared VBP at release. With 16 pixels on one column generator, VBP rose by 142 to 168 mV (ff to ss) and took 2.4 to 3.0 us to settle within 1 mV, longer than the 1 to 2 us clamp delay. Cutting the branch at its gate gave 340 to 363 mV. A single-pixel bench settles 8 to 9 times faster and cannot show it.
     - high
     - PD switches sit at the sources, never at a gate on VBP. VBP is decoupled at the column foot. The clamp delay is longer than the VBP recovery at ss.
     - Wakeup bench with VBP and VRST loaded by a lumped replica of the other 15 pixels switched by the same PD, printing the tail current when the clamp opens (roadmap:wakeup_second_frame).
   * - 19
     - The 10 nA power-down bound and the count of packets while clamped have no locked row, so neither could fail sign-off.
     - medium
     - Both are own rows of the pixel configuration, with faults that remove the branch's PD switch and the FIRE hold.
     - roadmap:pd_supply_bench, roadmap:wakeup_second_frame.
   * - 20
     - A small delay capacitor charged from VBP needs about 30 pA (a 0.42/40 um pfet_01v8 on VBP still gives 9.4 nA at tt, 27 C and 1.8 V, which would need 12 to 18 pF for 1.5 us). A 0.42/0.15 um nfet_01v8 reset switch leaks about 14 pA at ff, 85 C and 1.62 V, about half that current. This figure and the 0.8 pA below are the 1 um wide results of leak.sp scaled by 0.42.
     - medium
     - The charging current, its derivation and the capacitor are stated with the pixel. The reset switch leaks at least ten times less than the charging current at ff and 85 C (0.42/1 um leaks about 0.8 pA).
     - Wakeup bench at the ff 85 C crossing, printing the delay (roadmap:pixel_schematic, roadmap:crossings).
   * - 21
     - Written in ascending row order, a write to row i that also writes row j above it is undone by row j's own later write, so 120 of 240 such faults escape. A cell flipped by its own read escapes because every row is read once.
     - medium
     - Each pattern is written in ascending order and its complement in descending order, and every row is read twice.
     - Patterns bench (roadmap:readout_patterns).
   * - 22
     - PD raised while PHI2 is low (6 of every 30 ns in a burst) would cut the transfer short and leave a runt pulse on CNT.
     - medium
     - A cycle that has started completes. CLAMP holds FIRE low, which is the monostable's only start condition, and the monostable's own rest input PD, which clears a running cycle, is tied low in the pixel.
     - Wakeup bench with the PD edge swept over fill, spill and transfer, printing the shortest CNT pulse (roadmap:wakeup_second_frame). The monostable's row mono_pd_rest checks its rest input.
   * - 23
     - With two releases the wakeup bench yields two values of t_wake_us and first_period_err_pct.
     - low
     - Each figure is the worse of the two.
     - Wakeup bench (roadmap:wakeup_second_frame).
   * - 24
     - The 1 us shortest power-down and the word completely have no tolerance. A PD pulse of 1 to 2 ns leaves 0.3 to 0.9 V on the delay capacitor through a 0.42/1 um reset switch.
     - low
     - At the end of power-down the delay node is below 20 mV and the comparator output within 10 mV of its rest rail. PD pulses shorter than 1 us are not allowed.
     - Wakeup bench prints both at the end of power-down (roadmap:wakeup_second_frame).
   * - 25
     - The averaging window of the power-down supply bench is not stated, and the last monostable cycle's switching charge would dominate a window that starts at PD. The worst leakage is at 1.98 V and 85 C, not at 1.62 V.
     - low
     - The current is averaged over a late window of a power-down of 5 us or more, and the bench also runs at the ff 85 C crossing at 1.98 V.
     - Pixel supply bench in power-down (roadmap:pd_supply_bench, roadmap:crossings).
   * - 26
     - With the branch off, the trigger's NMOS limits are unbiased, so FIRE floats and drifts upward by leakage (about 0.2 V/ms at ff and 85 C). VRST sees a load step of up to 80 nA per column at each PD edge against a 40 to 60 mV margin.
     - low
     - FIRE has its own pull-down in power-down. The power-down figure is VDD current only, and the benches model VRST's source impedance.
     - The comparator's FIRE hold MFH is driven by HOLD (the pixel's CLAMP), and the comparator bench prints the VDD current late in a 5 us power-down (row cmp_power_down, 1 to 86 pA over the corners and crossings on the extracted layout). VRST's load step is for the pixel wakeup bench (roadmap:wakeup_second_frame).

The review found sound the leakage headroom of the 10 nA bound (at ff, 85 C and 1.62 V a 1/0.25 um pfet_01v8 leaks 1.79 pA, a 1/0.25 um nfet_01v8 2.2 pA and a 1/0.15 um nfet_01v8 34 pA), the clamp's off-state leakage into INT, a 1 us reset of the delay capacitor, and the new patterns against swapped equal-parity read selects, dead selects, stuck cells and a stuck bit line. It did not check the real pixel, extracted parasitics, mismatch or the crossings, and its VBP recovery figures rest on sizes of its own, not on a drawn pixel.
