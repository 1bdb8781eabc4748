* bias_tree: constant-gm core, reference mirrors, gate bias lines, filters, power-down pulls and fast-charge legs

* constant-gm core: beta-multiplier, 20 uA at tt, the diode's gm near 0.95/R_ref at every corner
* The loop closes where bias_tree ties drive to sense, so that a bench can break it there.
.subckt cgm_core vdd vss drive sense pcore
* nfet units are 2 um x 1 um at 5 uA, gm/ID 12.5 (n01v8_L100_tt_g12), long enough that copies at
* other drain voltages stay within 2 %; the wide branch has 17 units to the diode's 4
XMa drive drive vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMb pcore sense ref vss sky130_fd_pr__nfet_01v8 W=34 L=1 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
* R_ref, eleven 5 um x 4 um units, at the width of the R1 and R2 units, so that gm1 follows 1/R1
XR1 ref ref1 vss sky130_fd_pr__res_high_po W=5 L=4
XR2 ref1 ref2 vss sky130_fd_pr__res_high_po W=5 L=4
XR3 ref2 ref3 vss sky130_fd_pr__res_high_po W=5 L=4
XR4 ref3 ref4 vss sky130_fd_pr__res_high_po W=5 L=4
XR5 ref4 ref5 vss sky130_fd_pr__res_high_po W=5 L=4
XR6 ref5 ref6 vss sky130_fd_pr__res_high_po W=5 L=4
XR7 ref6 ref7 vss sky130_fd_pr__res_high_po W=5 L=4
XR8 ref7 ref8 vss sky130_fd_pr__res_high_po W=5 L=4
XR9 ref8 ref9 vss sky130_fd_pr__res_high_po W=5 L=4
XR10 ref9 ref10 vss sky130_fd_pr__res_high_po W=5 L=4
XR11 ref10 vss vss sky130_fd_pr__res_high_po W=5 L=4
* pfet units are 12 um x 0.75 um at 5 uA, gm/ID 15, the same as the gm master's
XMpb pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.75 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMpa drive pcore vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.75 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
.ends cgm_core

.subckt bias_tree vdd vss iref bias_on fast_charge cg_gate cas_gate src_ref src_gate cs_ref cs_gate fol_gate

* switch drivers
XMdn1 enb bias_on vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1 enb bias_on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2 en enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2 en enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn3 fastb fast_charge vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp3 fastb fast_charge vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn4 fast fastb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp4 fast fastb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iref diode, 20 uA; nfet units are 2 um x 0.5 um at 10 uA, gm/ID 12 (n01v8_L050_tt_g12)
XMnref iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* iref is shunted to vss in power-down
XMnsh iref enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iref master, 20 uA; pfet units are two 4 um x 0.5 um fingers at 10 uA, gm/ID 12 (p01v8_L050_tt_g12)
XMnp pgate iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMpup pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast-charge: nine more units on both sides, so that pgate moves at 200 uA
XMnpf pgate_fast iref vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
XMnpfs pgate fast pgate_fast vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpreff pref_fast pgate vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=0.5 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
XMpreffs pgate fastb pref_fast vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* constant-gm core and its power-down pulls
xcgm vdd vss ng ng pcore cgm_core
XMcd ng enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcu pcore en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: 120 uA from iref into the core during fast-charge, cut by the detector below once the
* core runs, because an injection held to the end of fast-charge would run the core at several
* times its own current
XMinj inj_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMinjs inj_s fastb inj_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA more without the fast_charge switch: it restarts the core after any upset and leaves
* the operating point a single solution
XMinja inj_s pgate vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMinjp ng started inj_s vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* detector: twelve 4 um x 0.5 um fingers on pgm against one iref unit (10 uA), so that the injection
* stops at about a third of the core's final current
XMdet started pgm vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMdsk started iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd started enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm master, 20 uA into four pfet units; the lines that set a gm mirror pgm
* The nfet is a copy of the core's wide branch with its own resistor, so its drain sits at pcore's
* voltage like the original's. The diode is stacked on an LVT pfet with the same gate, which holds
* its Vsd at 0.55 to 0.7 V, in the middle of the lines' range.
XMgn pgm ng gref vss sky130_fd_pr__nfet_01v8 W=34 L=1 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XRg1 gref gref1 vss sky130_fd_pr__res_high_po W=5 L=4
XRg2 gref1 gref2 vss sky130_fd_pr__res_high_po W=5 L=4
XRg3 gref2 gref3 vss sky130_fd_pr__res_high_po W=5 L=4
XRg4 gref3 gref4 vss sky130_fd_pr__res_high_po W=5 L=4
XRg5 gref4 gref5 vss sky130_fd_pr__res_high_po W=5 L=4
XRg6 gref5 gref6 vss sky130_fd_pr__res_high_po W=5 L=4
XRg7 gref6 gref7 vss sky130_fd_pr__res_high_po W=5 L=4
XRg8 gref7 gref8 vss sky130_fd_pr__res_high_po W=5 L=4
XRg9 gref8 gref9 vss sky130_fd_pr__res_high_po W=5 L=4
XRg10 gref9 gref10 vss sky130_fd_pr__res_high_po W=5 L=4
XRg11 gref10 vss vss sky130_fd_pr__res_high_po W=5 L=4
XMgp gp_x pgm vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.75 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMgpc pgm pgm gp_x vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMgup pgm en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast-charge x10
XMgnf gnf_d ng vss vss sky130_fd_pr__nfet_01v8 W=72 L=1 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02
XMgnfs pgm fast gnf_d vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgpf gpf_d pgm vdd vdd sky130_fd_pr__pfet_01v8 W=432 L=0.75 nf=36 ad=62.64 as=66.12 pd=442.44 ps=467.02
XMgpfs pgm fastb gpf_d vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CG current source line: 35 uA into the degenerated M3 replica (1/48 of M3), RC filter to src_gate
* Seven units, not eight: at ss_hot an eighth leaves M3 and the cg_gate pfet under 50 mV of margin.
XMps src_p pgm vdd vdd sky130_fd_pr__pfet_01v8 W=84 L=0.75 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32
XMpss src_ref enb src_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast-charge x5: four more line units a finger, into four replica fingers with a quarter of Rdr
XMpsf srcf_p pgm vdd vdd sky130_fd_pr__pfet_01v8 W=336 L=0.75 nf=28 ad=48.72 as=52.2 pd=344.1 ps=368.7
XMpsfs src_ref fastb srcf_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsrf srcf_d src_ref srcf_s vss sky130_fd_pr__nfet_01v8 W=5.6 L=0.5 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14
XRsrf1 srcf_s srcf1 vss sky130_fd_pr__res_high_po W=5 L=5
XRsrf2 srcf1 srcf2 vss sky130_fd_pr__res_high_po W=5 L=5
XRsrf3 srcf2 srcf3 vss sky130_fd_pr__res_high_po W=5 L=5
XRsrf4 srcf3 vss vss sky130_fd_pr__res_high_po W=5 L=5
XMsrfn src_ref fast srcf_d vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrfp src_ref fastb srcf_d vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter, 50 kOhm and 1 pF, corner near 3 MHz with M3's gate
XRsf src_ref src_gate vss sky130_fd_pr__res_high_po W=0.35 L=50
XCsf src_gate vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* 140 fF to vdd puts about an eighth of the supply ripple on M3's gate above the filter's corner.
* M3 then sinks a ripple current that cancels most of what M1's gds feeds from out_cg into rf_in.
XCsv src_gate vdd sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMsbn src_ref fast src_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbp src_ref fastb src_gate vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd1 src_ref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd2 src_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CS line: 440 uA into the M2 slice (1/16 of M2), cascoded so that its pfets run at the master's
* Vsd; its own current charges Cc in about 10 ns once Rb is bypassed
* 88 units centre the amplitude error over the corners and the crossings of the range, where the
* CS path runs from 0.38 dB behind to 0.22 dB ahead of the CG path at 0.4 GHz
* Bypass and finger switches are LVT: at 1.62 V and -20 C a standard transmission gate passes
* nothing near 0.85 V, because the pfet needs over 1 V and the nfet sees its body effect.
XMpc cs_x pgm vdd vdd sky130_fd_pr__pfet_01v8 W=1056 L=0.75 nf=88 ad=153.1 as=157.5 pd=1081.5 ps=1112.4
XMpcc cs_p pgm cs_x vdd sky130_fd_pr__pfet_01v8_lvt W=1056 L=0.35 nf=88 ad=153.1 as=157.5 pd=1081.5 ps=1112.4
XMpcs cs_ref enb cs_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcbn cs_ref fast cs_gate vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMcbp cs_ref fastb cs_gate vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
XMcd1 cs_ref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcd2 cs_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower sink line: 50 uA into one sink finger (1/40), RC filter to fol_gate
XMpf fol_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMpfs fol_ref enb fol_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfr fol_ref fol_ref vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* fast-charge x4
XMpff folf_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XMpffs fol_ref fastb folf_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfrf folf_d fol_ref vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMfrfn fol_ref fast folf_d vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrfp fol_ref fastb folf_d vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter, 100 kOhm with 1 pF and the 1.7 pF of the sink gates
XRff fol_ref fol_gate vss sky130_fd_pr__res_high_po W=0.35 L=100
XCff fol_gate vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMfbn fol_ref fast fol_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfbp fol_ref fastb fol_gate vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfd1 fol_ref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfd2 fol_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cg_gate: M1 replica diode at M1's current density (1/85 of M1 at 1.7 mA) on top of rep, a level
* shift below src_ref, so that rf_in holds M3 and Rd 50 to 100 mV clear of saturation at every corner
* The replica drives cg_ref and cg_gate follows it through a filter to vss. Unfiltered, cg_gate carries
* the lines' supply ripple (pgm tracks vdd less well above 1 MHz) to rf_in and the CS stage.
XMpg cg_p pgm vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.75 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* a wide switch, since the pfet above has only 0.2 V at ss_hot
XMpgs cg_ref enb cg_p vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM1r cg_ref cg_ref rep rep sky130_fd_pr__nfet_01v8_lvt W=1.813 L=0.2 nf=1 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
* level shift from src_ref, in M1r's p-well: rep follows M3's overdrive and Rd's drop
XMlsh vdd src_ref rep rep sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
* sink, one and a half core units
XMsk rep ng vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* the shared p-well's junction (6 x 7 um) at 1.25 V reverse bias, entered as a capacitor like M1's
Cpw rep vdd {sw_func_pw_dnw_cj*17.8f}
* fast-charge x10 from iref: pfet, replica fingers, the matching sink and level shift, so that rep
* stays where it will be once fast_charge falls
XMpgf cgf_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=0.5 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
XMpgfs cg_ref fastb cgf_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1rf cgf_d cg_ref rep rep sky130_fd_pr__nfet_01v8_lvt W=16.32 L=0.2 nf=9 ad=1.972 as=1.972 pd=16.5 ps=16.5
XM1rfn cg_ref fast cgf_d vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1rfp cg_ref fastb cgf_d vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMskf skf_d iref vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.5 nf=27 ad=8.12 as=8.12 pd=64.12 ps=64.12
XMskfs rep fast skf_d vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlshf lshf_d src_ref rep rep sky130_fd_pr__nfet_01v8 W=32.4 L=0.5 nf=9 ad=5.22 as=5.22 pd=38.9 ps=38.9
XMlshfs lshf_d fastb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* filter, 100 kOhm with the decoupling, corner near 400 kHz: at 50 kOhm the bias tree's own ripple
* at the mixer gates rises by about 5 dB near 6 MHz, and 200 kOhm gains nothing. 1 um wide, clear of
* the fixed-width models.
XRcg cg_ref cg_gate vss sky130_fd_pr__res_high_po W=1 L=296
* bypass at the Rb bypass's size: a narrower one leaves cg_gate 10 mV short at ss_cold when
* fast_charge falls, and the filter then takes 400 ns to make it up
XMcgbn cg_ref fast cg_gate vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMcgbp cg_ref fastb cg_gate vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
* decoupling, 4 pF: loses under 5 % of gm1 to M1's Cgs
XCcg cg_gate vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45
XMgd1 cg_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgd2 rep enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgd3 cg_ref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: cg_gate through 20 kOhm and 2 pF, which keeps M4's Cgs current off cg_gate
XRk cg_gate cas_gate vss sky130_fd_pr__res_high_po W=0.35 L=20
XCk cas_gate vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XMkbn cg_gate fast cas_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkbp cg_gate fastb cas_gate vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkd cas_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_tree
