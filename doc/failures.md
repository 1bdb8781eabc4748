# Design failures

Each entry is a failure met while bringing up the design, with its cause and the fix that was taken. Figures are from schematic simulations in ngspice 45 with the PDK's continuous models.

## Noise figure read against a 317 K source

The first noise bench gave the source resistor `temp=16.85` to hold it at 290 K. This ngspice reads an instance temperature on a resistor as an offset from the circuit temperature, so at 27 C the source sat at 317 K and the noise figure read about 0.4 dB low at tt and more at 85 C. Early sizing runs that divided by the source's own contribution carry the same error. The fix: the source resistor is noiseless (`noisy=0`) and F = 1 + v²(inoise) / (4 k 290 K Rs).

## Transients stopped with "timestep too small"

Every transient of the whole circuit stopped within the first nanosecond with the default SPARSE solver, at nodes such as the drain of an idle fast-charge leg. The same netlist runs with KLU, so the transient decks (twotone, wake, supply) select `.option klu`. The noise and ac decks keep SPARSE, because KLU breaks `.noise`.

## The PDK's p-well diode stalls the transient

With KLU the transients then stopped at the `sky130_fd_pr__model__parasitic__diode_pw2dn` instances on the follower outputs and later on rf_in, whatever the area, solver options or integration method. The diode alone in a small deck runs, so the failure depends on the surrounding circuit, and the model's forward current jumps from zero to 0.24 mA between 0.65 V and 0.7 V. The fix: each isolated p-well's junction to deep n-well is entered as a capacitor of its area and sidewall terms at the node's operating reverse bias, scaled by the PDK's `sw_func_pw_dnw_cj` so that it follows the corner. The voltage dependence of that capacitance is not modelled.

## Noise figure near 6.4 dB at tt with the CS stage at N = 2

The first core (CS stage at 4 mA with R2 = 75 Ω, followers of 84 µm with L = 0.5 µm sinks, M3 at 0.55 V overdrive) gave an NF of about 6.4 dB at 1 GHz at tt. The gm/ID tables show why: the PDK's channel noise is γ ≈ 1.9 for nfet_01v8 at L = 0.15 µm and γ ≈ 2.0 to 2.1 for L ≥ 0.5 µm, against the 1.0 to 1.5 that the budget assumed, and flicker noise is still about 20 % of the drain noise at 1 GHz at L = 0.15 µm. The fix was the plan's fallback, N = 3 (6 mA, R2 = 50 Ω), M2 at gm/ID 12, M3 at gm/ID 2.9 (0.65 V overdrive, since a longer channel does not lower γ in this model), followers of 252 µm and sinks at L = 1 µm and gm/ID near 6. The result is 5.48 dB at tt. The hot corners still miss, see the pending list.

## cg_gate without headroom at ss_cold

With M1 as nfet_01v8, rf_in at 0.6 V needed cg_gate at about 1.45 V at ss_cold, which leaves the bias pfet above it 0.17 V at 1.62 V. The gm/ID tables put nfet_01v8_lvt 75 to 90 mV below nfet_01v8 at L = 0.15 µm and gm/ID 10, not the 30 mV that the plan used, so M1 and its replica are now LVT in their own p-well. cg_gate is 1.33 V at ss_cold and 1.43 V at ss_hot, where the bias pfet keeps 0.16 V.

## rf_in below M3's saturation

The first cg_gate generator shifted src_ref down by the Vgs of an nfet with its body at vss, which put rf_in at 0.49 V at tt and 0.44 V at ss_cold, at the edge of M3's saturation (Vdsat 0.38 V), and M1 ran at 1.72 mA. The level shifter now sits in the p-well of the M1 replica with its body at its source, and rf_in is 0.55 to 0.70 V over the corners.

## CG and CS gains apart by 0.76 dB

Moving M1 to LVT raised the CG gain, because its output conductance is lower, and the CS path then sat 0.76 dB below. M2 was widened to 416 µm at the same 6 mA, with the replica leg at 190 µA, which brought the largest imbalance over the band to 0.48 dB at tt and 0.43 dB at ss_cold.

## IIP3 that depended on the time step

With tones of -30 dBm the intercept read between -2.6 and +1.1 dBm as the maximum step went from 2 to 10 ps, and it did not follow the input power 1:1. The third-order products had reached the simulator's floor, about 75 dB below the tones. The tones are now -20 dBm each with a 5 ps step, where the intercept reads 5.9 to 6.7 dBm and moves by under 1 dB between -20 and -15 dBm.

## Warm wake at 324 ns at ss_cold

At 1.62 V and -20 C the transmission gates that bypass Rb and the bias filters did not conduct near 0.85 V: the pfet needs more than 1 V of gate drive and the nfet loses its drive to the body effect. cs_gate was still 180 mV short of cs_ref when fast_charge fell, and the warm wakes settled at up to 324 ns. The bypass and finger switches are now LVT devices (the LVT pfets at L = 0.35 µm, the shortest the PDK models), and the Rb bypass is three times wider. The worst wake is now 156 ns at ss_cold.

## Mirror currents 10 % low at ss_cold

At ss_cold the pfet mirror outputs are about 10 % below their ratio, because the L = 0.5 µm devices see 0.4 V less Vds than the reference diode and the nfet that feeds the reference sees the same. M2 then runs at 5.4 mA instead of 6.1 mA and M1 at 1.68 mA. The gain at ss_cold has margin, so this is not fixed in the first cut. In the second design the lines that set a gm hang on the constant-gm master, whose pfets run at a reduced Vsd like the lines' (L = 0.75 um units, the CS line cascoded), and each line is within 2.4 % of its ratio at tt, ss_cold and ff_hot and 3.8 to 5.0 % low at ss_hot, where the pfets have the least Vsd (the ac bench's line errors, in the README).

## Noise closure at the hot corners, step by step

The first cut missed NF at ss_hot (6.66 dB) and ff_hot (6.41 dB). The steps of the plan were taken one after another, and each was measured with the ac and noise benches at every corner. Steps 2 and 3 were first tried on the first-cut bias while the constant-gm core was being built, so their figures below come from that bias. Figures are the worst NF over 0.4 to 2.0 GHz (always at 2 GHz). Each of the first three steps fell short of the 5.2 dB that the schematic must reach, and each is kept here as a recorded attempt.

| step | run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| first cut | schematic, `signoff run` | 5.48 | 4.81 | 6.66 | 6.41 |
| 1. constant-gm core on the first-cut core | schematic, `signoff sim` ac and noise | 5.42 | 4.90 | 6.25 | 6.22 |
| 2. M1 at gm/ID 15 with R1 = 200 Ohm and R2 = 67 Ohm, first-cut bias | schematic, `signoff sim` | 4.99 | 4.38 | 6.08 | 5.85 |
| 3. step 2 with M3 degenerated by Rd = 100 Ohm, first-cut bias | schematic, `signoff sim` | 4.82 | 4.15 | 6.07 | 5.75 |
| 1 to 3 together, first drawn core | extracted, `signoff sim` | 4.87 | 4.43 | 5.77 | 5.52 |
| 4. balance MIM, LVT followers at 2.8 mA, R1 = 235 Ohm, Rd = 133 Ohm | schematic, `signoff sim` | 4.38 | 3.93 | 5.17 | 5.04 |
| 4, as drawn | extracted, `signoff sim` | 4.51 | 4.07 | 5.30 | 5.16 |

Step 1 held the gain (the CG gain falls 1.1 dB from tt to ss_hot instead of 1.9 dB), but NF at ss_hot only fell to 6.25 dB. Every device's noise at 85 C is 19 % higher against a 290 K source (358 K against 300 K) and γ rises by about 7 %, so with gm held F - 1 at ss_hot is still about 1.27 times that at tt. The hot corners can only close once F - 1 at tt is below about 1.8.

Step 2 cut the R1, R2, follower and sink terms by raising the gain before the followers, and step 3 cut M3's term from 0.57 to 0.35 (0.23 for M3 and 0.12 for Rd at tt). Neither reached the hot corners on the first-cut bias, because that bias lets gm fall at 85 C.

Step 4 closed the schematic at every corner. The balance MIM (Cbal, 6 x 6 um on out_cg) matches the CG path's delay to the cascoded CS path and cuts M1's residue from 0.22 to 0.08 at tt. LVT followers have an 80 mV lower Vgs, which gave the headroom for R1 = 235 Ohm and R2 = 78 Ohm (5 x 6 um units) at ss_hot, and 2.8 mA each lowered the follower and sink terms. Shares of F - 1 at 2 GHz on the extracted core at ss_hot: CS 0.89, M3 0.26, Rd 0.14, M1 0.17, R1 0.33, R2 0.11, followers 0.38, sinks 0.11, bias and load 0.01.

An LVT CS stage was tried too (M2, M2r at the same sizes). Its gain tracked the LVT CG stage within 0.45 dB over the corners, but γ of the LVT device at 2 GHz is higher, the CS term rose from 0.71 to 0.79 at tt and NF at ss_hot to 5.34 dB on the schematic, so M2 stays nfet_01v8.

## S11 after extraction

The first drawn core lost about 1 dB of S11 at 2 GHz against the schematic (-8.3 dB at ff_hot). The layout added 98 fF on rf_in (rails, the in strap across M3, the deg net under it) and 82 fF on cs_gate, which reaches rf_in through Cc. The in strap was moved off M3 and the supply rails, M1's deep n-well ring was drawn tight, and cs_gate was separated from the cascode's gate strap. That brought the two to 67 fF and 53 fF and S11 to -8.59 dB at ff_hot. About 40 fF of what is left on rf_in is Cc's own bottom plate. Magic also adds 213 fF between Cc's plates (met4 over met3 across the MIM), which does not load rf_in.

## Slow wake with the degenerated replica

With M3r degenerated and the M3 line on the constant-gm master, the src line gave only 25 uA at ss_cold and had no fast-charge legs. src_gate was still 0.1 V short when fast_charge fell, cg_gate and rf_in followed it, and each wake ended 0.3 dB away from the steady-state copy (wake_settled 0.32 dB). The M3 line got a x5 fast-charge leg again: 28 more line units through a switch into four replica fingers with a quarter of Rdr, so that the line settles where it will stay. The level shifter's fast fingers were also rescaled with the shifter itself. At ss_cold the wakes now settle in 141 ns with 0.10 dB left at their end.

## Mismatch yield after the CS replica was halved in share

With M2r at 2 fingers (1/30 of M2) the 200-sample run at ss_cold gave 0.94. The failing samples were the ones with the CS line 5 to 8 % low, and the nominal CG/CS imbalance at ss_cold already sat at 0.53 dB. M2r and M4r went to 4 fingers (1/15) with the line doubled to 350 uA, and the line's units were set to centre the imbalance at ss_cold. The run then gave 0.99.

## A planted fault that was not caught

The first circuit fault tried swapped the two gate drives of the transmission gate that bypasses Rb during fast-charge, so that it conducts while the LNA runs. The gain moved by less than 0.3 dB at every corner, because cs_ref, the replica's diode, follows cs_gate: M2r sees the same gate signal. Only S11 at ff_hot moved, to -7.99 dB, too close to its limit to be a dependable catch. The fault in use cuts the cg_gate leg by driving its series switch with the wrong phase.

## CG/CS amplitude error over the corners

The amplitude error between the two paths stays above 0.5 dB at ss_hot (0.64 dB on the extracted core). gm of the LVT CG device and gm of the nfet_01v8 CS device do not follow the constant-gm core alike: relative to each other the CS gain moves about 0.8 dB from ss_cold to ss_hot. The line ratio is set for ss_cold, where the mismatch yield is judged. At the crossing ss_highrc_hot the error reaches 1.26 dB. The balance MIM also tilts the CG path by up to 0.5 dB across the band. The fix is under "Amplitude error and the band tilt" below.

## Crossings

`make crossings` ran the ac, noise, cgm_loop and wake benches and the core bench once at ff with 1.62 V and 85 C, at ss with high R and C and 85 C, and at ff with high R and C and 27 C. Every block works there, but S11 reaches -7.73 dB at the last one. The constant-gm core makes gm1 go as 1/R, so with high R Re(Zin) rises to 65 Ohm while the input keeps its 1.25 pF, and S11 at 2 GHz passes -8 dB. More gm1 at nominal would cost M3 and the cg_gate pfet their last 50 mV at ss_hot, and a wider M1 adds as much capacitance as it removes resistance (-8.30 dB with 20 fingers, on the schematic). It is on the pending list with the amplitude error at the crossings, which reaches 1.34 dB.

## make crossings stopped at the first miss

`signoff sim` exits non-zero when a row misses, so the first version of `make crossings` stopped at ss_highrc_hot's amplitude error and never ran ff_highrc. The target now runs every bench at every crossing and fails at the end if any missed.

## Core bench biased for the first draw

The core bench fed its replicas the currents of the first drawn core (42.5 uA and 187 uA) after M3 went to 48 fingers and the CS slice to four fingers, so the core row was judged with M2 near half its current (14.70 dB at ff_hot). The bench now feeds 34 uA and 350 uA, the tt currents of the bias tree's lines, and the core gives 15.75 dB there.

## Model gain 0.35 dB above the transistors

The first cut of the model held cg_gate and cas_gate at AC ground, as the core bench's port sources do. Its gain at 1 GHz came out 0.35 dB above the transistors' at tt (17.61 against 17.27 dB), with both paths high. In the whole circuit cg_gate follows rf_in by 5 % through M1's Cgs, because the bias tree holds it only with its decoupling, and cas_gate follows cs_gate by 31 % through M4's Cgs. The model bench now reads the bias tree's own admittance at cg_gate, cas_gate and cs_gate through series sources, and the model solves each gate node. The gain error is 0.02 to 0.05 dB at the four corners, and NF at 1 GHz agrees within 0.035 dB.

## Model IIP3 far from the two-tone run

The model's IIP3 first used only the CS pair's and the followers' polynomials, with the CG's distortion cancelled, and gave 16.5 dBm at tt against 7.5 dBm from the two-tone bench. The CS pair's second-order coefficient (0.22 A/V^2) mixes the tones with the second-order voltage that M1 puts on rf_in at the difference and sum frequencies, and that term was missing. With it, and with M1's coefficients taken with out_cg held, the model gave 2.7 dBm. M1's drain moves four times as far as its source, so its coefficients are now taken along that load line (out_cg following rf_in with the stage's gain), and the model gives 5.4 dBm at tt, 2.2 dB below the two-tone run. IIP3 is not a row of the model, and the model's figure is on the safe side.

## Amplitude error and the band tilt

Two more line ratios were tried for the CS line, on the extracted core. At 68 units the worst amplitude error was 0.59 dB (ss_cold, with 0.54 dB at ss_hot), and at 66 units 0.75 dB (ss_cold). The error is CG minus CS gain, and it tilts by 0.4 to 0.7 dB across the band at every corner (at tt with 68 units, +0.26 dB at 0.4 GHz and -0.14 dB at 2.0 GHz). The CG path's lag comes from one pole at out_cg, widened by Cbal so that its phase matches the CS path, while the CS path's lag comes from two poles (out_cs and the cascode node). For the same phase the single pole loses more amplitude at 2 GHz. Between ss_cold and ss_hot the band-averaged error moves by about 0.6 dB, so a flat error could be centred within ±0.3 dB, but the tilt adds to it at opposite band edges. The line stays at 70 units, which centres the mismatch run at ss_cold. Closing the row needs the CG lag split into two poles. Together with the LVT CS stage recorded above (0.45 dB, with 10 % more CS noise), these were three attempts.

The model then showed the way. With Cbal 20 fF smaller and 100 fF more on the P follower's output, where a far pole (about 10 GHz against the follower's 1/gm) gives back the lag at 2 GHz with little loss of amplitude, it predicted a worst amplitude error of 0.45 dB and a phase error of 2.1 degrees. Cbal went from 6 × 6 to 5.1 × 5.1 um in the drawn core and a 7 × 7 um MIM (XCp) went on out_p. On the extracted core the amplitude error is now 0.46 dB at worst (ss_cold) and the phase error 2.17 degrees (ff_hot). The row passes and left the pending list.

## S11 and the amplitude error at the crossings of the range

With the fourth crossing (ff, 1.98 V, -20 C, high R and C) the drawn core of the previous section missed at three of the four crossings. Figures from the ac bench on the extracted core, as amplitude error (dB), phase error (degrees) and S11 (dB), worst over the band:

| step | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot | ss_highrc_hot | ff_highrc | ff_highrc_cold |
|---|---|---|---|---|---|---|---|---|
| nfet CS pair, M1 at L = 0.15 | 0.13, 0.35, -8.94 | 0.46, 1.08, -8.90 | 0.45, 0.49, -9.59 | 0.33, 2.17, -8.60 | 0.13, 2.70, -8.45 | 0.99, 2.54, -8.43 | 0.95, 1.21, -7.68 | 1.30, 1.14, -7.78 |
| 1: LVT CS pair (52 fingers), M1 at L = 0.2, no Cbal | 0.25, 3.83, -10.48 | 0.36, 3.42, -9.90 | 0.23, 2.94, -10.68 | 0.22, 4.59, -10.68 | 0.30, 4.06, -10.47 | 0.44, 3.59, -9.31 | 0.55, 5.19, -9.80 | 0.70, 5.19, -9.93 |
| 2: as 1, 6.5 x 6.5 um MIM on the N follower's input | 0.26, 0.43, -10.52 | 0.20, 1.73, -9.94 | 0.05, 0.45, -10.70 | 0.23, 1.41, -10.70 | 0.31, 0.90, -10.49 | 0.18, 1.68, -9.34 | 0.20, 0.53, -9.84 | 0.36, 0.55, -9.97 |
| 3: 64 fingers, R2 of seven units, line at 67 units, 6.3 um MIM | 0.28, 0.77, -9.71 | 0.19, 0.55, -9.18 | 0.07, 0.62, -9.90 | 0.27, 2.46, -9.91 | 0.35, 1.92, -9.71 | 0.17, 0.45, -8.66 | 0.27, 1.56, -9.08 | 0.43, 1.62, -9.19 |

Why the nfet CS pair drifts: Re(Zin) = (R1 + ro1)/(1 + gm1 ro1), and M1 at L = 0.15 has an ro1 of 341 to 421 Ohm at ff against 593 Ohm at tt, so the CG gain R1/Re(Zin) falls at ff while gm2 R2 holds. On top of that the LVT CG device and the nfet_01v8 CS device follow the constant-gm core differently over process. M1 at L = 0.2 triples ro1. The model (model/line_choice.py, from the model bench's parameters of the nfet design at the eight corners) compared the two ways of making the paths drift together, each idealised: the CG line from an LVT copy of the core's diode, so that gm1 goes as 1/R, against an LVT CS pair, so that gm2 moves as gm1 does. Best centred worst amplitude error over the eight corners:

| case | M1 as drawn | M1's ro three times higher |
|---|---|---|
| nfet CS pair, CG line as drawn | 0.89 dB | |
| LVT copy of the core's diode for the CG line | 1.16 dB | 1.42 dB |
| LVT CS pair | 0.87 dB | 0.74 dB |

The CG line from an LVT diode leaves gm2 of the nfet CS device drifting against gm1, so the LVT CS pair was built, with M1 at L = 0.2.

Step 1 met S11 and the amplitude error at every corner and crossing, but without Cbal the CG path now lagged by 3 to 5 degrees. Step 2 put the lag on the CS side, where the LVT pair had less capacitance than the nfet pair, and met both errors everywhere, but NF at ss_hot rose to 5.38 dB (extracted), above the 5.27 dB of the nfet design: the CS stage had fallen to 4.55 mA to keep the balance, and M1's residue at 2 GHz rose from 0.17 to 0.26 of F - 1. Step 3 gave the CS stage more gm with more fingers and a smaller R2, for 5.28 dB, still 0.01 dB above; 72 fingers with eight R2 units reached 5.20 dB but took S11 at ss_highrc_hot to -8.23 dB through the CS pair's Cgs.

The fix keeps 64 fingers and eight R2 units and raises the CS line to 88 units (7.1 mA in the CS stage at tt), so gm2 rises through current density rather than width. The CS stage's share of F - 1 at ss_hot falls from 0.86 to 0.64. What remained was a tilt: the CG path rolls off on one pole at out_cg and the cascoded CS path on two, so for the same phase the CG gain falls about 0.4 dB more by 2 GHz. A 170 fF MIM behind 200 Ohm on the N follower's input takes that amplitude off the CS path at 2 GHz with little lag, and an 80 fF MIM beside it sets the phase. The CS line's straps needed 7.5 mA of met3, which does not fit over the 6.5 um diffusion, so the CS row's source and drain tracks are doubled on met4. The figures are under "Crossings" in the README.

## Supply ripple at the mixer gates

The ac bench's second run puts an ac source of 1 V on vdd alone, with the 50 Ω source's ac at 0 and the bench's own supplies, vref and vmix held steady. With cg_gate taken straight from its replica, the differential ripple at the mixer gates was only 5.3 dB under the supply ripple at tt (7.1 MHz), 4.2 dB at ss_cold, 4.0 dB at ss_hot and 7.4 dB at ff_hot, always between 6 and 9 MHz. A switching regulator on the receiver's supply would sit in that range.

We traced it with a copy of the ac bench in which each block has its own vdd source (extracted core, schematic bias tree). Two paths reach rf_in, and both add there.

The first runs through the bias tree. Every pfet line hangs on pgm, and pgm tracks vdd within 0.09 dB at 100 kHz but only within 0.66 dB at 7 MHz, because the lines' own gates load it. The lines' currents then carry the ripple into the replica nodes. src_ref follows it, Mlsh passes it to rep, and M1r passes it to cg_gate. rf_in follows cg_gate as M1's source, Cc passes it to cs_gate above the 3 MHz corner of Rb and Cc, and the CS stage amplifies it as if it were signal, while out_cg hardly moves. The mixer coupling's high-pass removes what lies below a few MHz, which is why the worst case falls near 7 MHz. Ripple at each node with an ac source on the bias tree's vdd alone, at tt:

| node | 0.1 MHz | 1 MHz | 3 MHz | 7 MHz | 7 MHz, cg_gate filtered |
|---|---|---|---|---|---|
| src_ref (dB) | -20.1 | -14.7 | -9.1 | -7.0 | -7.1 |
| cg_gate (dB) | -19.4 | -13.4 | -10.7 | -12.4 | -32.0 |
| rf_in (dB) | -21.9 | -15.7 | -13.1 | -15.0 | -44.9 |
| cs_gate (dB) | -37.8 | -22.4 | -13.9 | -14.4 | -29.0 |
| out_cs (dB) | -20.9 | -8.4 | -0.3 | -1.1 | -15.7 |
| mixer gates, differential (dB) | -74.9 | -30.1 | -12.5 | -7.7 | -30.7 |

The second path is in the core. R1 moves out_cg with vdd, and M1's output conductance passes gds1/gm1 of that to rf_in, where the CS stage takes it up the same way. gds1/gm1 is 0.070 at tt (-23 dB), 0.052 at ss_cold, 0.059 at ss_hot and 0.109 at ff_hot (schematic operating point). With the bias tree's vdd held steady, this path alone gives 15.0, 16.5, 17.0 and 13.3 dB.

The fix filters cg_gate against vss. M1r and its fast-charge fingers now drive a node of their own, cg_ref, and cg_gate follows it through 100 kΩ against the 4 pF decoupling that was already there, a corner near 400 kHz. The filter is bypassed during fast-charge like the others, with switches at the Rb bypass's size. Switches of a third of that left cg_gate 10 mV short at ss_cold when fast_charge fell, and the wake settled 16 ns later. At 50 kΩ the bias tree's share was about 5 dB worse near 6 MHz, and 200 kΩ gained nothing. Rejection from the ac bench (`signoff sim ... ac`, extracted core, schematic bias tree), with the two paths from the split copy:

| figure (dB) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| before, whole circuit | 5.3 | 4.2 | 4.0 | 7.4 |
| after, whole circuit | 13.5 | 14.5 | 14.6 | 12.3 |
| after, bias tree's vdd alone | 28.9 | 28.0 | 26.8 | 31.3 |
| core path alone (bias tree's vdd steady) | 15.0 | 16.5 | 17.0 | 13.3 |

At the crossings the whole circuit gives 12.1 dB (ff_lowv_hot), 13.7 dB (ss_highrc_hot) and 11.1 dB (ff_highrc), against 5.2, 3.6 and 9.5 dB before. The operating point does not move, and NF at tt is 4.4805 dB against 4.4807 dB before. The wake settles in 118 ns at tt and 143 ns at ss_cold, 1 and 2 ns later than before, with 131 and 106 ns of ready margin.

Four other changes were tried on copies of the bias tree and left out:

- More filtering on src_gate (10 pF, or 500 kΩ) lost about 3 dB at tt. Part of M3's current ripple cancels the core path's ripple at rf_in, and the filter removed it.
- Taking Mlsh's gate from src_gate gained 0.3 to 0.8 dB, but rep's noise then reached M3's gate through the level shifters' gate capacitance, and the bias tree's share of F - 1 at 1 GHz rose from 0.008 to 0.014.
- The CS line's gates behind a 100 kΩ filter of their own gave 11.5 dB at tt, because the cascode's gate capacitance goes to cs_x and not to vdd, so the filtered gate tracks vdd worse than pgm does.
- Ideal 1 nF capacitors from pgm and pgate to vdd, which make every line track vdd, gave 13.9 dB at tt against 13.6 dB with the cg_gate filter alone.

The row still misses by 5 to 8 dB, and the rest sits in the core path. M1 at L = 0.2 µm with the same width (schematic core, M1r at the same length) cuts gds1/gm1 enough to take the core path to 20.2 dB at tt and 19.1 dB at ff_hot, and the whole circuit with this bias tree to 16.5 to 17.6 dB at the four corners. The bias tree's own share of 27 to 31 dB still costs about 3 dB, so closing 20 dB needs the core path at about 23 dB, through more gm1·ro1 in M1 or less of rf_in reaching the CS gate in the 5 to 20 MHz range.

The filter on cg_gate was the first of three recorded attempts. The second and third came with the core of the section before (M1 at L = 0.2 µm, the LVT CS pair and the N follower's lag and tilt network), on which the whole circuit first gave 11 to 13 dB, worst at 2 GHz. A copy of the ac bench with each block on its own vdd source showed the followers' part at 2 GHz: each follower's Cgd ties its gate to vdd, and behind R1 (235 Ω) that moves out_cg about four times as much as out_cs behind R2 (59 Ω). The lag and tilt networks on the N follower's input now return to vdd instead of vss, which is the same load for the signal and puts a matching ripple on out_cs. The third attempt used the cancellation noted above on purpose: a 140 fF MIM from src_gate to vdd puts about an eighth of the ripple on M3's gate above the filter's 3 MHz corner, so M3 sinks a ripple current against the one that M1's gds feeds into rf_in. Near 10 MHz the rejection at tt rose from 15.6 to 20.2 dB. Figures from the ac bench, extracted core, worst over 0.1 MHz to 2 GHz:

| step | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot | ss_highrc_hot | ff_highrc | ff_highrc_cold |
|---|---|---|---|---|---|---|---|---|
| new core, cg_gate filter (dB) | 11.9 | 10.9 | 12.9 | 13.1 | 13.5 | 11.3 | 11.6 | 11.5 |
| networks returned to vdd (dB) | 15.6 | 16.2 | | 15.1 | | | | |
| and src_gate fed from vdd (dB) | 16.9 | 16.5 | 17.3 | 17.5 | 18.0 | 17.3 | 17.4 | 17.2 |

NF at ss_hot is 5.16 dB with all three, and the balance and S11 did not move. Every worst case is now at 2 GHz, where the per-block copy gives rf_in at -31.5 dB of the core's own supply ripple. That is out_cg's ripple reaching rf_in through M1's gds and its drain junction, which lies in rf_in's p-well, and the CS stage then amplifies it as signal. More vdd-referenced capacitance on either follower input, or a larger share on src_gate, moved the 2 GHz figure by under 0.5 dB. Closing the row needs less of out_cg at rf_in at 2 GHz, for example a cascode on M1, which the headroom at 1.62 V leaves for a later revision. The row stays on the pending list with its best figures, 16.2, 15.6, 16.5 and 17.0 dB at tt, ss_cold, ss_hot and ff_hot in the signoff run, after the wells cell took the larger p-well of M1 at L = 0.2 µm.

## Model IIP3 ranked the corners the wrong way round

The model gave 5.4 dBm at tt and 7.3 dBm at ss_hot, while the two-tone bench gave 7.5 and 2.5 dBm. We found four causes.

The polynomial fits left saturation. The followers were swept ±0.18 V while their sinks keep only 0.12 to 0.16 V of Vds - Vdsat at ss_hot, and rf_in was swept ±60 mV with M3 at 52 mV. Each fit window is now 0.3 of the smallest margin of its transistors at that corner's operating point (at most 40 mV), and the model bench refuses a sweep in which any of them leaves saturation. At ss_hot the window at rf_in is ±16 mV and at the N follower ±34 mV.

Each block's distortion depends on its gate's swing. cg_gate follows rf_in by about 5 % and cas_gate follows cs_gate by about a third, because the bias tree holds both only with its decoupling. With the gates held the fits made M1's second-order current 15 % too large and the CS pair's 10 % too large. We checked that by driving the lone core with the whole circuit's tone voltages at ff_hot. The fits now sweep three ports each (rf_in, out_cg and cg_gate; cs_gate, out_cs and cas_gate; each follower's input, output and fol_gate). The model solves a nodal network with cg_gate, cas_gate and fol_gate as nodes of their own, by the harmonic input method.

The two-tone bench's -20 dBm is not on the 3:1 slope at ss_hot, where the sinks' margin clips the output. The model bench therefore runs its own two-tone at -30 and -36 dBm, requires an IM3 slope within 0.3 of 3 between them, and judges the model at -36 dBm. At these levels a plain 10 ns window reads the settling of the DC block and of Cc into Rb as IM3 (the intercept at ss_hot moved from 4.1 to 6.0 dBm between -30 and -42 dBm). The bench reads the last 20 ns through a Hann window instead. The locked row stays on the two-tone bench at -20 dBm.

The model's balance and S11 missed three couplings. out_cs reaches cs_gate through 9 fF and cas_gate through 90 fF, and together they load cs_gate like a Miller capacitance. Without them the CS path read 0.12 dB high at every frequency. There is also 60 fF between rf_in and out_cg, and without it Re(Zin) at 2 GHz read 31 Ω against 35 Ω. The followers' forward capacitance (270 fF at ss_hot) is not their reverse one (350 fF).

From `signoff sim signoff/nenet_balun.toml model --samples 0`. The model's parameters and the transistors' figures come from the extracted core, with the followers, the bias tree and the wells as schematics. Tones are at 0.9 and 1.0 GHz. "Low" is the product at 0.8 GHz and "high" the one at 1.1 GHz.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IIP3 low and high, model (dBm) | 8.97, 8.12 | 5.18, 4.70 | 5.09, 4.64 | 13.19, 11.91 |
| IIP3 low and high, transistors at -36 dBm (dBm) | 8.67, 7.82 | 4.92, 4.45 | 4.63, 3.83 | 13.28, 11.45 |
| IIP3 error (dB), row model_iip3 at most 1 | 0.30 | 0.25 | 0.81 | 0.46 |
| IM3 slope, -30 to -36 dBm | 2.98 | 2.97 | 3.07 | 3.17 |
| amplitude error, model and transistors (dB) | 0.125, 0.126 | 0.457, 0.457 | 0.473, 0.449 | 0.331, 0.327 |
| amplitude error disagreement (dB), row model_balance at most 0.15 | 0.001 | 0.000 | 0.024 | 0.004 |
| S11, model and transistors (dB) | -8.83, -8.94 | -8.78, -8.90 | -9.46, -9.59 | -8.49, -8.60 |

The model still reads IIP3 0.25 to 0.8 dB high. The fits are not the cause: degree 5 to 7, or a window 0.6 as wide, moves the model's IIP3 by at most 0.05 dB at ss_hot. The DC fits cannot see nonlinear capacitance, such as the junctions on out_cs and on the followers' outputs, and that is the likely remainder. S11 from the model is 0.11 to 0.13 dB less deep than the transistors'.
