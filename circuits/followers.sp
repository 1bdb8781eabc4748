* followers: source-follower pair driving the mixer gates
.subckt followers vdd vss in_p in_n out_p out_n fol_gate

* P side, 2 mA at 7.9 uA/um, gm/ID 15 (n01v8_L015_tt_g14, _g16), isolated p-well with body at source
XMfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 W=252 L=0.15 nf=36 ad=36.54 as=38.57 pd=262.44 ps=277.02
* p-well to deep n-well junction (16 x 14 um) at 1.0 V reverse bias, entered as a capacitor
* for the same reason as M1's in lna_core
Cpw_p out_p vdd {sw_func_pw_dnw_cj*78.7f}
* sink, 40 fingers of 2.5 um at L = 1 and 20 uA/um, gm/ID near 4.5 (n01v8_L100_tt_g04), so that
* its noise into out_p stays small while Vdsat (0.3 V) fits under out_p at ss_cold (0.55 V)
XMsp out_p fol_gate vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18

* N side, the same
XMfn vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 W=252 L=0.15 nf=36 ad=36.54 as=38.57 pd=262.44 ps=277.02
Cpw_n out_n vdd {sw_func_pw_dnw_cj*78.7f}
XMsn out_n fol_gate vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18

* estimated wire loads
Cw_out_p out_p vss 20f
Cw_out_n out_n vss 20f
.ends followers
