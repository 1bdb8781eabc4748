* followers: source-follower pair driving the mixer gates
.subckt followers vdd vss in_p in_n out_p out_n fol_gate

* P side, 2.8 mA at 7.4 uA/um, gm/ID near 18, isolated p-well with body at source
* LVT: its Vgs is 80 mV lower than nfet_01v8's, which lets R1 and R2 drop more at ss_hot and
* still leaves the sinks 0.1 V of margin there
XMfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8_lvt W=378 L=0.15 nf=54 ad=54.81 as=56.84 pd=393.7 ps=408.2
* p-well to deep n-well junction (19 x 17 um) at 1.0 V reverse bias, entered as a capacitor
* for the same reason as M1's in lna_core
Cpw_p out_p vdd {sw_func_pw_dnw_cj*110f}
* sink, 60 fingers of 2.5 um at L = 1 and 19 uA/um, gm/ID near 4.5 (n01v8_L100_tt_g04), so that
* its noise into out_p stays small while Vdsat (0.31 V at tt, 0.37 V at ss_hot) fits under out_p
XMsp out_p fol_gate vss vss sky130_fd_pr__nfet_01v8 W=150 L=1 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173

* N side, the same
XMfn vdd in_n out_n out_n sky130_fd_pr__nfet_01v8_lvt W=378 L=0.15 nf=54 ad=54.81 as=56.84 pd=393.7 ps=408.2
Cpw_n out_n vdd {sw_func_pw_dnw_cj*110f}
XMsn out_n fol_gate vss vss sky130_fd_pr__nfet_01v8 W=150 L=1 nf=60 ad=21.75 as=22.47 pd=167.4 ps=173

* The CG path rolls off on one pole at out_cg, the cascoded CS path on two, so at equal phase the
* CG gain falls about 0.4 dB more by 2 GHz. Both networks load the CS output (R2, 59 Ohm).
* They return to vdd rather than vss: each follower's Cgd ties its gate to vdd, and behind R1 that
* moves out_cg with supply ripple at 2 GHz four times as much as out_cs behind R2.
* lag: 80 fF, about 1.5 degrees at 2 GHz
XCl in_n vdd sky130_fd_pr__cap_mim_m3_1 W=6 L=6
* tilt: 170 fF behind 200 Ohm takes about 0.35 dB off the CS gain at 2 GHz and little at 0.4 GHz,
* for little more lag
XRt in_n tilt vss sky130_fd_pr__res_high_po W=5 L=2
XCt tilt vdd sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* estimated wire loads
Cw_out_p out_p vss 20f
Cw_out_n out_n vss 20f
.ends followers
