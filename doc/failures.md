# Design failures

Each entry is a failure met while bringing up the first cut, with its cause and the fix that was taken. Figures are from schematic simulations in ngspice 45 with the PDK's continuous models.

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

At ss_cold the pfet mirror outputs are about 10 % below their ratio, because the L = 0.5 µm devices see 0.4 V less Vds than the reference diode and the nfet that feeds the reference sees the same. M2 then runs at 5.4 mA instead of 6.1 mA and M1 at 1.68 mA. The gain at ss_cold has margin, so this is not fixed in the first cut.
