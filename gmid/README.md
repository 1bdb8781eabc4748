# gm/ID tables

The LNA is sized from swept device data, in the manner of Jespers and Murmann, "Systematic Design of Analog CMOS Circuits Using Pre-Computed Lookup Tables". One ngspice deck per device, length and corner sweeps a single transistor, and every sizing figure is then read back as a table query at a chosen gm/ID.

`make gmid` runs `generate.py`. It fills `sweep.sp.in` for each case, runs the decks two at a time, writes the full data to `build/gmid/data/` and the committed summary to `table.csv`. The whole set of 27 decks takes about 20 s.

## Sweep

Every device is one finger, W = 5 µm, with AD = AS = 1.45 µm² and PD = PS = 10.58 µm (0.29 µm of diffusion on each side). Results are given per µm of width. Voltages and currents are magnitudes, so the pfet reads like the nfets.

| item | values |
|---|---|
| devices | sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| L | 0.15, 0.5, 1 µm |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0.05 to 1.8 V in 50 mV steps |
| VSB | 0, 0.15, 0.3, 0.5, 0.7, 1.0 V |
| noise | VGS 0.05 to 1.8 V in 50 mV steps, VDS 0.6 and 0.9 V, VSB 0 and 0.7 V |
| corners | tt at 27 C, ss_hot (ss at 85 C), ff_hot (ff at 85 C) |

Every quantity is swept at every corner, not only gm, ID and γ.

ngspice reports BSIM4 capacitances without the overlap terms, and gives cgs and cgd as the signed derivatives dQg/dVs and dQg/dVd. We add the overlaps back and take Cgs = cgso − cgs and Cgd = cgdo − cgd, so all values are positive capacitances in the usual sense. Cgg includes all overlaps, and Cdd includes the gate-drain overlap but not the drain junction, which is listed apart as Cjd for the geometry above. Each deck checks these sums against a 1 MHz ac run at |VGS| = 0.6 and 1.2 V, and they must agree within 3 % (Cgd is held to 3 % of Cgg, because it nearly vanishes in a saturated pfet).

## Noise

The drain is held by a voltage source, and a 1 Ω current-controlled source turns its current into the noise output. The gate source is the noise input. S_id is read at 1 GHz and at 2 GHz, and

γ = S_id / (4 k T gm)

with T the simulation temperature in kelvin and gm from the same operating point. This γ contains everything the model puts into the drain current, and it is normalised to gm alone. The same deck reads a 1 kΩ resistor the same way, and it must give 4kT/R within 1 %.

Flicker noise is not gone at 1 GHz for short nfets. At L = 0.15 µm, gm/ID = 10 and 27 C, the model's 1/f source is about 20 % of S_id at 1 GHz, and γ falls from 1.87 at 1 GHz to 1.71 at 2 GHz. The table therefore gives γ at both frequencies, the channel thermal part alone, and the flicker share at 1 GHz. The flicker part grows toward the 0.4 GHz band edge, roughly as 1/f^0.84 for nfet_01v8. For the pfet at L = 0.5 and 1 µm near gm/ID = 18, γ instead rises from 1 to 2 GHz, because at such small currents the noise of the body resistors, which reaches the drain through the junction capacitance, is no longer negligible.

## Table

`table.csv` holds rows at gm/ID = 4 to 18 S/A in steps of 2 for every device, length and corner at VDS = 0.6 V and VSB = 0. At tt it adds VDS = 0.9 V for both nfets and VSB = 0.7 V for nfet_01v8. The entry names are meant to be cited from circuit files, for example `n01v8_L015_tt_g10` (nfet_01v8, L = 0.15 µm, tt, gm/ID = 10), `n01v8_L015_tt_d09_g10` (VDS = 0.9 V) and `n01v8_L050_tt_b07_g06` (VSB = 0.7 V).

| column | meaning |
|---|---|
| entry | name of the row |
| device, l_um, corner, temp_c | device, channel length (µm), corner and its temperature (C) |
| vds_v, vsb_v | bias (V) |
| gm_id | gm/ID (S/A) |
| id_w_ua_um | ID/W (µA/µm) |
| vgs_v | VGS (V) |
| vov_v | VGS − Vth, with the model's Vth at this bias (V) |
| vdsat_v | the model's Vdsat (V) |
| gm_gds | intrinsic gain |
| ft_ghz | gm / (2π Cgg) (GHz) |
| cgg_ff_um | Cgg per width, overlaps included (fF/µm) |
| cdd_ff_um | Cdd per width, without the drain junction (fF/µm) |
| cjd_ff_um | drain junction per width for 0.29 µm of diffusion (fF/µm) |
| gmb_gm | gmb/gm |
| gamma | γ from S_id at 1 GHz |
| gamma_2g | γ from S_id at 2 GHz |
| gamma_thermal | γ from the channel thermal source alone |
| flicker_1g | share of S_id at 1 GHz from the flicker source |

A row exists only where the sweep reaches its gm/ID on the branch that falls with VGS up to 1.8 V. The pfet at L = 0.15 µm has a hump in weak inversion and tops out near 15 S/A at tt and 13 S/A at 85 C, so its rows from gm/ID = 16 at tt and from 14 at ss_hot and ff_hot are left out. The generator prints every row that it leaves out.

## Look-up

`lookup.py` interpolates the full data at a gm/ID or a VGS, and linearly in VDS and VSB between swept points. Currents and conductances are interpolated in log. A point outside the sweep raises an error instead of extrapolating, and γ is available only inside the noise grid.

```
$ python3 gmid/lookup.py nfet_01v8 0.15 tt ID_W --gm_id 10 --vds 0.6
2.6789e-05 A/um
```

From Python, `lookup.lookup("nfet_01v8", 0.15, "ss_hot", "GAMMA", gm_id=11, vds=0.75)` gives the same kind of answer. The quantities are ID_W, GM_W, GDS_W, GM_ID, GM_GDS, GMB_GM, FT, CGG_W, CGS_W, CGD_W, CDD_W, CJD_W, VGS, VTH, VOV, VDSAT, GAMMA, GAMMA_2G, GAMMA_THERMAL and FLICKER_1G, in SI units, and per µm of width where the name ends in _W.

`make gmid_test` runs the unit tests. They use a square-law data set with closed-form answers and garbled inputs, and they need no simulator.
