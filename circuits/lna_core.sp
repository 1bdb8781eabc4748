* lna_core: CG input stage and cascoded CS cancelling stage, loads and replicas
.subckt lna_core vdd vss in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate

* CG stage, 2 mA, gm1 = 20 mS = 1/Rs, at 23 uA/um (n01v8lvt_L015_tt_g12)
* LVT in its own p-well with body at source: Vgs near 0.70 V at tt and 0.78 V at ss_cold,
* 75 to 90 mV below nfet_01v8, which keeps cg_gate at least 0.18 V under VDD at 1.62 V
XM1 out_cg cg_gate in in sky130_fd_pr__nfet_01v8_lvt W=84 L=0.15 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
* p-well to deep n-well junction under M1 (12 x 11 um) as its capacitance at 1.2 V reverse bias,
* from the kit's pw2dn area and sidewall terms. The kit's pw2dn diode stalls ngspice's transient
* (timestep too small at the diode), so it is entered as a capacitor.
Cpw in vdd {sw_func_pw_dnw_cj*47.7f}

* CG current source, 2 mA at 67 uA/um and 0.65 V overdrive, gm3 near 6 mS (n01v8_L050_tt_g03)
* gamma is about 2 for any L of 0.5 um or more, so only a low gm3 keeps its uncancelled noise down
XM3 in src_gate vss vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=40 ad=4.35 as=4.5675 pd=41.6 ps=43.68
* replica diode, one finger of M3; 55 uA rather than 1/40 of 2 mA, since it sits at a higher Vds
XM3r src_ref src_ref vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* CS scale N = 3 (6 mA, R2 = 50 Ohm): gamma is 1.80 at tt and 1.86 at ss_hot (n01v8_L015_tt_g12,
* n01v8_L015_ss_hot_g12), so the CS term alone is 0.9 of F - 1 at N = 2 and the budget puts the worst
* corner above 5.2 dB; at N = 2 the first cut measured 6.4 dB at tt
* sized so that both single-ended gains agree (k gm2 R2 = R1/Rs)
* 64 fingers of 6.5 um at 14.4 uA/um, gm/ID 13 (between n01v8_L015_tt_g12 and _g14), gamma 1.8
XM2 cs_drain cs_gate vss vss sky130_fd_pr__nfet_01v8 W=416 L=0.15 nf=64 ad=60.32 as=62.205 pd=434.56 ps=448.14
* cascode halves the Miller load on cs_gate
XM4 out_cs cas_gate cs_drain vss sky130_fd_pr__nfet_01v8 W=416 L=0.15 nf=64 ad=60.32 as=62.205 pd=434.56 ps=448.14
* replica slice of M2 with its cascode, 2 fingers of 6.5 um (1/32, 0.19 mA)
XM2r cs_rdrain cs_ref vss vss sky130_fd_pr__nfet_01v8 W=13 L=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XM4r cs_ref cas_gate cs_rdrain vss sky130_fd_pr__nfet_01v8 W=13 L=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16

* CS gate coupling, 5 pF, bottom plate on the input
XCc cs_gate in sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* CS gate bias, 10 kOhm, high-pass corner near 3 MHz with Cc
XRb cs_ref cs_gate vss sky130_fd_pr__res_high_po W=0.69 L=21

* loads, 300 Ohm units at 1 mA each: R1 two in parallel, R2 six
XR1a vdd out_cg vss sky130_fd_pr__res_high_po W=5.73 L=4
XR1b vdd out_cg vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2a vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2b vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2c vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2d vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2e vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4
XR2f vdd out_cs vss sky130_fd_pr__res_high_po W=5.73 L=4

* estimated wire loads
Cw_in in vss 20f
* Cc bottom plate (met3) to substrate, 50 x 50 um
Cw_cc_bottom in vss 90f
Cw_out_cg out_cg vss 15f
Cw_out_cs out_cs vss 20f
Cw_cs_gate cs_gate vss 10f
Cw_cs_drain cs_drain vss 15f
.ends lna_core
