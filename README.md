# nenet-balun

nenet-balun is a power-gated, inductorless noise-cancelling balun LNA for a sub-2 GHz receiver on SKY130. A common-gate stage matches the 50 Ω source, and a common-source stage scaled three times the CG in gm senses the same input node. Their outputs carry equal and opposite signal while the CG device's channel noise appears in phase on both and cancels in the differential output. A source-follower pair drives the on-chip mixer's transconductor gates, and the differential gain from the input pin to those gates is at least 11 dB over 0.4 to 2.0 GHz. A sequencer in SystemVerilog, clocked at 32 MHz, turns the bias on, fast-charges the bias decoupling and then asserts ready.

```
            150 fF pad              R1 150 Ω             follower P
 50 Ω ─┤├─┬─ rf_in ─┬───────── M1 (CG, LVT) ── out_cg ────────► out_p ──┤├── mixer gate P
 100 pF   │         │           │ cg_gate
         ═╧═        M3 (2 mA)   │              R2 50 Ω       follower N
                    │ src_gate  └ Cc 5 pF ── cs_gate ── M2 + M4 (CS, cascode, 6 mA) ── out_cs ─► out_n ──┤├── mixer gate N
                                                 │ Rb 10 kΩ ── cs_ref
 iref 20 µA ──► bias_tree: mirrors, replicas, RC filters, MIM decaps, power-down pulls, fast-charge legs
 enable, clk, rst_n ──► nenet_seq (clock-gated) ── bias_on, fast_charge ──► bias_tree
                                                └─ ready
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/nenet_balun.toml` on the first-cut circuit. The limits hold only at the corners the specification names; the twotone and supply figures at the other corners come from `signoff sim` runs of the same benches. The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C), ss_hot (1.62 V, 85 C, low R and C) and ff_hot (1.98 V, 85 C, low R and C).

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain, worst 0.4 to 2.0 GHz (dB) | ≥ 11 | 14.43 | 15.87 | 12.64 | 12.43 |
| S11, worst in band (dB) | ≤ -8 | -10.22 | -10.32 | -10.12 | -9.93 |
| NF, worst in band (dB) | ≤ 5.5 | 5.48 | 4.81 | **6.66** | **6.41** |
| NF at 1 GHz (dB), stretch ≤ 4.3 at tt | | 5.16 | 4.51 | 6.20 | 6.06 |
| CG/CS imbalance, worst in band (dB) | | 0.48 | 0.43 | 0.20 | 0.45 |
| IIP3, tones at 0.9 and 1.0 GHz (dBm) | ≥ -8 at tt | 6.71 | 6.14 | 7.59 | 8.91 |
| mismatch yield, 200 samples (share) | ≥ 0.95 at ss_cold | | 0.98 | | |
| settling after enable, worst of four wakes (ns) | ≤ 300 | 111 | 156 | 124 | 104 |
| ready after settling, smallest margin (ns) | ≥ 0 | 138 | 93 | 125 | 145 |
| 1 GHz tone gain after wake (dB) | ≥ 11 | 14.60 | 16.10 | 12.81 | 12.55 |
| power-down current with the clock running (µA) | ≤ 3 at ff_hot | 0.28 | 0.24 | 0.26 | 0.60 |
| power while enabled (mW) | ≤ 29 at tt | 21.57 | 17.88 | 18.93 | 25.93 |

NF misses at the two hot corners and is on the pending list (signoff/pending), with every part of the specification that is not built yet.

### Budget checks

These first-cut schematic runs were made once outside CI, with `signoff sim signoff/nenet_balun.toml BENCH --corner CORNER --samples 0`, to check the plan's budgets at the corners that bound them.

| run | corner | figures |
|---|---|---|
| ac | ss_hot | gain 12.64 dB worst, 12.80 dB at 1 GHz, CG 6.74 dB and CS 6.54 dB, S11 -10.12 dB, followers -0.62 dB |
| ac | ff_hot | gain 12.43 dB worst, 12.54 dB at 1 GHz, CG 6.64 dB and CS 6.20 dB, S11 -9.93 dB, followers -0.73 dB |
| noise | ss_hot | NF 6.66 dB worst, 6.20 dB at 1 GHz; F - 1 at 1 GHz: CS 0.88, followers 0.60, sinks 0.25, R1 0.55, R2 0.18, M3 0.57, M1 0.11 |
| noise | ff_hot | NF 6.41 dB worst, 6.06 dB at 1 GHz; F - 1 at 1 GHz: CS 0.77, followers 0.50, sinks 0.25, R1 0.55, R2 0.18, M3 0.66, M1 0.09 |
| operating point (ac) | ss_cold | Vgs(M1) 0.78 V, cg_gate 1.33 V, cg bias pfet Vsd 0.26 V, rf_in 0.55 V, M2 Vds 0.44 V, followers at 0.55 V, 11.0 mA |

The design review's findings, with the figure that covers each, are in doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Commands

```
make typ      # S11, gain, NF and the two-tone test at tt
make check    # builds everything, runs the project's tests, then signoff run on each configuration
```

`make corners`, `make wake` and `make mc VDD=1.62` run the same benches at every corner, the wake transient, and the 200-sample mismatch run at ss_cold. `make layout`, `make model`, `make seq` and `make datasheet` stop with a message, because those parts are not built yet.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the specification's corners and holds each figure to the limits in signoff/nenet_balun.limits.toml, a copy of the locked specification. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog, Yosys and Python 3 with NumPy, and the PDK under `$PDK_ROOT`.

## Layout of the repository

| path | contents |
|---|---|
| circuits/ | lna_core, bias_tree and followers, one block a file, and the analog top nenet_balun |
| rtl/ | nenet_seq and its d_cosim wrapper, synthesis script and gate-netlist converter |
| benches/ | ngspice decks ac, noise, twotone, wake, supply, their post scripts, and the mixer load they share |
| gmid/ | the gm/ID sweep, its generator and look-up, and the generated table that the device comments cite |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement scripts, the sequencer's d_cosim check, and their inputs in tests/cases |
| doc/ | the design review table and the design failures |
