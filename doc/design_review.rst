Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked cases through it by hand. The table keeps each finding, its severity, what was done, and the bench or test in this project that covers it, with the figure that the first-cut schematic gave. Figures come from ``signoff run signoff/nenet_balun.toml`` on the schematic (no layout exists yet) at the corners named, and from the bench's printed figures in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Failing case
     - Severity
     - Fix
     - Covered by, with the first-cut figure
   * - 1. The CS gate divider ignores Miller: with Cc = 2 pF the CS path sits 1.0 to 1.7 dB below the CG path.
     - critical
     - M2 is cascoded, Cc is 5 pF, and M2 is sized to balance the measured single-ended gains.
     - ac bench prints ``gain_cg_min_db``, ``gain_cs_min_db``, ``imbalance_max_db`` and ``cs_divider_min_db``. Imbalance 0.48 dB at tt, 0.43 dB at ss_cold, 0.45 dB at ff_hot. v(cs_gate)/v(rf_in) is -1.07 dB at tt, -0.96 dB at ss_cold, -1.19 dB at ff_hot, lower than the plan's 0.9 because M2 is wider.
   * - 2. M2r too small and at the wrong Vds, so gm2 spreads 5 to 10 %.
     - critical
     - M2r is a slice of M2 (two 6.5 µm fingers, 1/32, 190 µA) with its own cascode M4r.
     - ``mismatch_yield`` row, 200 samples at ss_cold: 0.98. The spread of I(M2) and of the imbalance is not yet printed as its own figure.
   * - 3. NF is governed by hot, low-R corners.
     - critical
     - γ was measured (1.9 at L = 0.15 µm, about 2.1 for L ≥ 0.5 µm), so the CS stage took N = 3 (6 mA, R2 = 50 Ω), the followers run at 2 mA each in isolated p-wells, and M3 runs at 0.65 V overdrive. The gm·R-holding loop is not built.
     - noise bench prints each group's F - 1 at 1 and 2 GHz. NF 5.48 dB at tt, 6.66 dB at ss_hot, 6.41 dB at ff_hot (2 GHz). At ss_hot and 1 GHz: CS 0.88, followers and sinks 0.85, R1 and R2 0.73, M3 0.57. The row stays pending.
   * - 4. Fast-charge adds no current, so cg_gate and rf_in are still moving when Rb's bypass opens.
     - critical
     - fast_charge switches in nine more units in the cg_gate leg and the pfet master, three more in the M3 and follower legs with their diode fingers, and bypasses Rb and the filters. The M2 slice charges Cc with its own 190 µA.
     - wake bench prints cg_gate, src_gate, cs_gate - cs_ref and rf_in at each fall of fast_charge. At ss_cold: cg_gate 1.30 V, src_gate 1.23 V, cs_gate - cs_ref 13 to 20 mV, rf_in 0.51 V, all within 5 mV of each other across the five falls.
   * - 5. The sequencer's clock breaks power-down.
     - critical
     - The sequencer's flops are clock-gated when idle, and the supply bench runs the synthesised sequencer as the PDK's standard cells on vdd with the clock running.
     - supply bench at ff_hot: ipd_ua 0.60, of which the sequencer draws 0.31. The clock reaches the cells from the bench's own source, so the charge into the clock gate's clock pin is not counted; from its Liberty capacitance (4.3 fF) it is about 0.3 µA more at ff_hot.
   * - 6. LVT does not buy the CG headroom.
     - major
     - M1 sits in an isolated p-well with body at source, and is LVT after all: in this model LVT is 75 to 90 mV lower at L = 0.15 µm.
     - ac bench operating point at ss_cold: Vgs(M1) 0.78 V, cg_gate 1.33 V, bias pfet Vsd 0.26 V. The tightest corner is ss_hot: cg_gate 1.43 V and 0.16 V left for the pfet.
   * - 7. The followers give only 0.8 with their body at vss.
     - major
     - Followers in isolated p-wells with body at source; the junction enters as a capacitor (see the design failures).
     - ac bench prints each follower's gain: -0.58 dB at ss_cold, -0.73 dB at ff_hot.
   * - 8. Warm wake and enable glitches are not simulated.
     - major
     - fast_charge is sized for the warm case, and the wake bench runs a cold wake, wakes after 1 µs and after 200 ns of power-down, and a one-cycle enable drop during fast-charge.
     - wake bench ``settle_ns`` (worst of the four): 111 ns at tt, 156 ns at ss_cold, 124 ns at ss_hot, 104 ns at ff_hot.
   * - 9. ready is a blind count.
     - major
     - N_READY is set against the measured settling, and a project row holds ready_margin_ns at 0 or more, each wake against its own settling.
     - ``ready_margin`` row: smallest margin 93 ns at ss_cold (ready at 249 ns, settling 156 ns). With N_READY = 3, ready comes 94 ns after fast_charge falls, which covers one Rb·Cc (50 ns) after the worst settling.
   * - 10. pfet bias lines were pulled to vss.
     - major
     - nfet lines go to vss, the pfet gate line goes to vdd, and each pfet leg has a series switch.
     - supply bench at ff_hot prints each leg's current in power-down: every pfet leg below 1 pA, M2 83 pA, M3 0.12 nA, each follower 23 nA.

Second review of the plan
-------------------------

Two further cases were found by reading the plan. Both held for the plan as written, and both are handled in the wake bench and its settling script.

The phase of enable against the 32 MHz clock was left open. A wake simulated with enable just before a clock edge is 31 ns faster than one just after it, and margins mixed across wakes could hide a ready that came too early. In the bench every enable rises 1 ns after a rising clock edge, so each wake carries the full 62.5 ns of the synchroniser, and ready_margin_ns is computed for each wake against its own settling before the smallest is taken.

The planned 2 µs wake transient left about 200 ns for each wake, less than the settling itself, and it did not say where the final gain comes from. A late final value makes the settling look early. The final gain is now taken from a second copy of the circuit that is biased on from the start and sees the same tone at the same time, each wake lasts 500 ns before the next power-down, and the run is 3.7 µs with the tone switched off during power-down. The ``wake_settled`` row holds each wake within 0.2 dB of that copy over its last 20 ns (largest 0.07 dB at ss_cold).

Review of the first cut and of the plan's third revision
--------------------------------------------------------

The first cut was run at every corner and read against the plan. Its findings (C1 to C7) and those of the review of the revised plan (R1 to R4) are below. Figures come from ``signoff sim`` runs of the benches named, on the extracted core unless the entry says schematic, and from the 200-sample ``make mc`` run.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Failing case
     - Severity
     - Fix
     - Covered by, with the figure it gave
   * - C1. NF misses at the hot corners (6.66 dB at ss_hot, 6.41 dB at ff_hot).
     - critical
     - The four steps of the plan: a constant-gm core, M1 at gm/ID 15 with R1 = 235 Ohm, M3 degenerated by 133 Ohm, then the balance MIM with LVT followers at 2.8 mA. Each step is recorded in the design failures.
     - noise bench, each group's F - 1 at 1 and 2 GHz. Worst NF 4.35, 3.89, 5.13 and 5.01 dB on the schematic (tt, ss_cold, ss_hot, ff_hot), 4.48, 4.03, 5.27 and 5.13 dB extracted. The ``nf`` row passes.
   * - C2. The balun's phase error is 8 to 9 degrees at 2 GHz.
     - major
     - Cbal (5.1 x 5.1 um MIM on out_cg) and a 7 x 7 um MIM on the P follower's output together delay the CG path by the cascoded CS path's lag. The far pole at the follower keeps the CG path's amplitude at 2 GHz, which a larger Cbal alone did not.
     - ac bench ``phase_error_max_deg``, row ``balance_phase`` (at most 3): 0.35, 1.08, 0.49 and 2.17 degrees. The amplitude error, row ``balance_amplitude`` (at most 0.5), is 0.13, 0.46, 0.45 and 0.33 dB.
   * - C3. The cg_gate bias pfet has 0.16 V at ss_hot.
     - major
     - The pfet is an L = 0.75 um unit of the constant-gm master with a wide series switch, and the level shifter sets rf_in only as high as M3 and Rd need.
     - ac bench ``cg_pfet_margin_v`` (Vsd - Vdsat): 0.45, 0.32, 0.060 and 0.54 V. cg_gate is 1.42 V at ss_hot, 0.20 V under VDD rather than the plan's 0.25 V; the margin that matters, the pfet's, is held at 50 mV or more.
   * - C4. pfet mirror outputs 10 % low at ss_cold.
     - major
     - The lines that set a gm hang on the constant-gm master, whose diode runs at a reduced Vsd like the lines; the CS line is cascoded.
     - ac bench ``src_line_error_pct``, ``cs_line_error_pct`` and ``cg_line_error_pct`` against the master; the figures at each corner are in the README.
   * - C5. The crossings of the ranges were not run.
     - major
     - ``make crossings`` runs crossings/crossings.toml and crossings/core.toml.
     - ac, noise, cgm_loop, wake and the core bench at ff with 1.62 V and 85 C, ss with high R and C at 85 C, and ff with high R and C at 27 C. Figures in the README.
   * - C6. Ideal capacitors inside the cell to be drawn.
     - critical (LVS)
     - The wire loads left lna_core once it was drawn, and M1's p-well junction moved to circuits/wells.sp.
     - ``signoff run signoff/lna_core.toml``: drc and lvs pass (37 devices, 11 ports).
   * - C7. The mismatch run printed only its pass share.
     - minor
     - The ac bench prints gain, imbalance and the CS line current of each sample, and ``make mc`` tabulates them.
     - 200 samples at ss_cold, 1.62 V: yield 0.99, gain 16.68 dB (sigma 0.22), imbalance 0.56 dB (sigma 0.15), CS line 255 uA (sigma 9.0).
   * - R1. Extraction turns 5.73 um load resistors noiseless.
     - critical
     - Every poly resistor of the core is 5.0 um or 1.0 um wide; the layout script refuses the five fixed widths.
     - noise bench at tt: R1 0.251 and R2 0.099 of F - 1 extracted against 0.246 and 0.097 on the schematic (ss_hot: 0.328 and 0.114 against 0.319 and 0.111).
   * - R2. Balance and cancellation part when Rin leaves 50 Ohm.
     - critical
     - gm1 is 24 mS, set from the measured Re(Zin) with R1 = 235 Ohm and ro1.
     - ac bench ``zin_re_400m_ohm``, both single-ended gains and ``imbalance_max_db``; Re(Zin) at 0.4 GHz is 51 to 58 Ohm over the corners and M1's residue is 0.08 to 0.10 of F - 1 on the schematic.
   * - R3. Constant-gm moves the worst headroom to ss_hot.
     - major
     - Headroom set at ss_hot: M3's line at seven units, LVT followers, sinks at 60 fingers.
     - ac bench at ss_hot: M3 margin 0.052 V, cg pfet 0.060 V, sinks 0.12 V. Rd drops 0.26 V there, a little over the plan's 0.25 V, with M3 still 52 mV clear.
   * - R4. The constant-gm core has no fast-charge.
     - major
     - The core drives its own pfet master with x10 fast-charge legs, and iref injects 120 uA into the core during fast_charge until it runs.
     - rows ``cgm_startup`` (at least 0.95) and ``cgm_loop`` (at most 0.8): start-up share 1.000 at every corner, loop gain 0.52 to 0.56.

Review of the design inside the whole specified range
-----------------------------------------------------

The fourth review read the signed-off design against the whole range that the specification states (1.62 to 1.98 V, -20 to 85 C, any R and C) and against the plan's fourth revision, which adds the gain step. Its findings are D1 to D7 for the design and G1 to G5 for the gain step's plan. Figures come from ``signoff sim`` runs of the benches named, with the core extracted and the bias tree, followers and wells on the schematic, and from ``make crossings``. The gain step and the drawing of the followers and the bias tree are later work, so G1, G2, G4, G5, D3, D6 and D7 stay open here.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, with the figure it gave
   * - D1. The model's IIP3 ranks the corners the wrong way round (5.6 dBm at tt, 7.7 dBm at ss_hot, against 7.5 and 2.5 dBm).
     - major
     - Every polynomial is fitted inside its devices' saturation at its own corner (0.3 of the smallest margin, at most 40 mV), and a window that would leave saturation is refused. The fits sweep the gates too, and IIP3 is solved on a nodal network with cg_gate, cas_gate and fol_gate as nodes of their own.
     - model bench, its own two-tone run at 0.9 and 1.0 GHz, row ``model_iip3`` (at most 1 dB): 0.21, 0.26, 0.69 and 0.13 dB (tt, ss_cold, ss_hot, ff_hot). tests/test_model.py refuses a window outside saturation. The two-tone bench runs at every corner, row ``iip3_corners`` (at least -8 dBm): 6.72, 3.65, 2.35 and 9.78 dBm.
   * - D2. Supply ripple near 7 MHz reaches the mixer gates only 4 to 5 dB down.
     - major
     - cg_gate follows its replica through 100 kOhm to vss, M3's gate takes an eighth of the ripple so that M3 cancels M1's gds path near 10 MHz, and the N follower's lag and tilt networks return to vdd. Three attempts are recorded in the design failures. The row still misses at 2 GHz, where out_cg's ripple reaches rf_in through M1, and stays on the pending list.
     - ac bench, ``supply_rejection_min_db`` from 0.1 MHz to 2 GHz, row ``supply_rejection`` (at least 20 dB): 16.2, 15.6, 16.5 and 17.0 dB, against 5.3, 4.2, 4.0 and 7.4 dB before, and 16.4 to 17.4 dB at the crossings. **Open.**
   * - D3. Three sequencer faults (a fast_charge pulse at reset, an unsynchronised reset release, a count of 0).
     - major
     - Open: the sequencer is reworked with the reset and start-up of the next revision.
     - None yet.
   * - D4. S11 and the amplitude error miss inside the specified range (S11 -7.68 dB, amplitude error 0.99 dB).
     - major
     - The CS pair is LVT like M1, so that gm1 and gm2 drift together, which the model preferred over an LVT diode for the CG line (model/line_choice.py). M1 at L = 0.2 um triples ro1. Cbal is gone, and a lag MIM and a tilt network (a MIM behind 200 Ohm) on the N follower's input match the CG path's phase and its faster roll-off.
     - ``make crossings`` with the fourth crossing (ff, 1.98 V, -20 C, high R and C). Worst S11 -8.56 dB (ss_highrc_hot), worst amplitude error 0.43 dB (ff_lowv_hot), phase error at most 1.9 degrees, over the four corners and the four crossings. NF at ss_hot 5.17 dB against 5.27 dB before.
   * - D5. The model's S11 and balance disagree with the transistors (amplitude error 0.62 against 0.45 dB at ss_hot).
     - major
     - The couplings from out_cs and cas_gate onto cs_gate, the capacitance between rf_in and out_cg, and the followers' forward capacitance are in the model, and the N follower's input is read at 1 and 2 GHz as a capacitance beside a series RC.
     - model bench, row ``model_balance`` (at most 0.15 dB): 0.017, 0.016, 0.030 and 0.010 dB. The model's S11 is 0.13 to 0.17 dB less deep than the transistors', with no row.
   * - D6. Fixed-width filter resistors and ideal junction capacitors outside the core.
     - minor
     - Open: the resistors and junctions change as the followers and the bias tree are drawn.
     - None yet.
   * - D7. The start-up detector trusts the gm master's headroom during a supply ramp.
     - major
     - Open: the detector is reworked with the bias tree's drawing, with its ramp bench.
     - None yet.
   * - D8. Settling names no measure; fast_charge's fall can step a weak signal out of the 1 dB band.
     - minor
     - Each settling figure names its measure; the datasheet says a weak signal settles after fast_charge falls.
     - wake bench ``settle_ns``, unchanged.
   * - G1. Halving both loads unbalances the paths in low gain.
     - major
     - Open: the gain step is later work. The model with ro1 in it is to size its sections.
     - None yet.
   * - G2. The switch rule is checked at the wrong corner.
     - major
     - Open: the gain step is later work.
     - None yet.
   * - G3. The S11 budget's bound and its Cc lever are wrong.
     - major
     - Re(Zin) was not centred lower. M1 at L = 0.2 um lowers Re(Zin) at the high-R crossings through its higher ro1 (59 Ohm at ss_highrc_hot, 63 Ohm before), which met S11 without spending the margins at ss_hot. Cc's bottom plate stays on rf_in.
     - ac bench at ss_hot: M3 margin 52 mV and cg_gate pfet margin 88 mV. Re(Zin) at 0.4 GHz is 49.8 Ohm at tt. S11 at most -8.56 dB over the corners and crossings.
   * - G4. Free-running gain flops take the power-down current past 3 uA.
     - critical
     - Open: the gain path is later work.
     - None yet.
   * - G5. An absolute low-gain IIP3 target that the model cannot confirm.
     - minor
     - Open: the gain step is later work. The model's IIP3 now agrees with its own two-tone run within 0.7 dB (D1).
     - None yet.
