* bias_tree: reference mirrors, gate bias lines, filters, power-down pulls and fast-charge legs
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

* pfet master, 20 uA; pfet units are two 4 um x 0.5 um fingers at 10 uA, gm/ID 12 (p01v8_L050_tt_g12)
XMnp pgate iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMpup pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast-charge: nine more units on both sides, so that pgate moves at 200 uA
XMnpf pgate_fast iref vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
XMnpfs pgate fast pgate_fast vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpreff pref_fast pgate vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=0.5 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
XMpreffs pgate fastb pref_fast vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CG current source line: 55 uA into the M3 replica, 10 % over 1/40 of 2 mA because M3 runs at
* a lower Vds than its diode; RC filter to src_gate
XMps src_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=44 L=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMpss src_ref enb src_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast-charge: three more units and three more replica fingers (x4)
XMpsf srcf_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=132 L=0.5 nf=33 ad=19.72 as=19.72 pd=145.86 ps=145.86
XMpsfs src_ref fastb srcf_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsrf srcf_d src_ref vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.5 nf=3 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMsrfn src_ref fast srcf_d vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrfp src_ref fastb srcf_d vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter, 50 kOhm and 1 pF, corner near 3 MHz with M3's gate
XRsf src_ref src_gate vss sky130_fd_pr__res_high_po W=0.35 L=50
XCsf src_gate vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMsbn src_ref fast src_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbp src_ref fastb src_gate vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd1 src_ref enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd2 src_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CS line: 190 uA into the M2 slice; its own current charges Cc in about 20 ns once Rb is bypassed
* Bypass and finger switches are LVT: at 1.62 V and -20 C a standard transmission gate passes
* nothing near 0.85 V, because the pfet needs over 1 V and the nfet sees its body effect.
XMpc cs_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=152 L=0.5 nf=38 ad=22.04 as=23.2 pd=163.02 ps=171.6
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

* cg_gate: M1 replica diode at M1's current density on top of rep, a level shift below src_ref,
* so that rf_in sits near M3's overdrive plus margin at every corner
XMpg cg_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMpgs cg_gate enb cg_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1r cg_gate cg_gate rep rep sky130_fd_pr__nfet_01v8_lvt W=0.88 L=0.15 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
* level shift from src_ref at 10 uA in weak inversion, in M1r's p-well: rep follows M3's overdrive
XMlsh vdd src_ref rep rep sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsk rep iref vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* the shared p-well's junction (6 x 7 um) at 1.25 V reverse bias, entered as a capacitor like M1's
Cpw rep vdd {sw_func_pw_dnw_cj*17.8f}
* fast-charge x10: pfet, replica fingers and the matching sink
XMpgf cgf_p pgate vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=0.5 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02
XMpgfs cg_gate fastb cgf_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1rf cgf_d cg_gate rep rep sky130_fd_pr__nfet_01v8_lvt W=7.92 L=0.15 nf=9 ad=1.276 as=1.276 pd=11.7 ps=11.7
XM1rfn cg_gate fast cgf_d vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1rfp cg_gate fastb cgf_d vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMskf skf_d iref vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
XMskfs rep fast skf_d vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling, 4 pF: loses under 5 % of gm1 to M1's Cgs
XCcg cg_gate vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45
XMgd1 cg_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgd2 rep enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: cg_gate through 20 kOhm and 2 pF, which keeps M4's Cgs current off cg_gate
XRk cg_gate cas_gate vss sky130_fd_pr__res_high_po W=0.35 L=20
XCk cas_gate vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XMkbn cg_gate fast cas_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkbp cg_gate fastb cas_gate vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkd cas_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_tree
