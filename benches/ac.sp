nenet-balun ac: gain, match, balance and the operating point
.include $ROOT/circuits/nenet_balun.sp
.include $ROOT/benches/mixer_load.sp

* supplies; the mixer load has its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmix vmix 0 0.8
viref vref 0 {vdd}
iref vref iref 20u
von bias_on 0 {vdd}
vfast fast_charge 0 0

* 50 Ohm source, DC block and pad
* The source resistor is noiseless and its 290 K noise is added in the noise factor,
* because an instance temperature on a resistor is read as an offset by this ngspice.
vs src 0 dc 0 ac 2
rs src src_r 50 noisy=0
cblock src_r rf_in 100p
cpad rf_in 0 150f

xdut vdd 0 rf_in out_p out_n iref bias_on fast_charge nenet_balun

* mixer transconductor gates, AC-coupled and biased at 0.8 V
xload_p out_p gate_p vbench vmix 0 mixer_load
xload_n out_n gate_n vbench vmix 0 mixer_load

* M3's saturation margin, read on one finger that copies M3's terminal voltages, because the
* extracted core numbers its devices afresh
eprobe_d probe_d 0 rf_in 0 1
eprobe_g probe_g 0 xdut.src_gate 0 1
eprobe_s probe_s 0 xdut.xcore.deg 0 1
xprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 W=1.4 L=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

.control
set num_threads=1

* operating point
op
let vgs_m1 = v(xdut.cg_gate) - v(rf_in)
let cg_bias_vsd = v(vdd) - v(xdut.xbias.cg_p)
let m2_vds = v(xdut.xcore.cs_drain)
let supply_ma = -i(vdd)*1e3
echo "vgs_m1_v = $&vgs_m1"
echo "cg_gate_v = $&v(xdut.cg_gate)"
echo "cg_bias_vsd_v = $&cg_bias_vsd"
echo "rf_in_v = $&v(rf_in)"
echo "m2_vds_v = $&m2_vds"
echo "out_p_v = $&v(out_p)"
echo "out_n_v = $&v(out_n)"
echo "supply_ma = $&supply_ma"
let m3_margin = @m.xprobe.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
echo "m3_margin_v = $&m3_margin"

* constant-gm core and the lines that set a gm
let cgm_core_ua = 1e6*@m.xdut.xbias.xcgm.xmb.msky130_fd_pr__nfet_01v8[id]
let gm_master_ua = 1e6*abs(@m.xdut.xbias.xmgp.msky130_fd_pr__pfet_01v8[id])
let src_line_ua = 1e6*abs(@m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id])
let cs_line_ua = 1e6*abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id])
let cg_line_ua = 1e6*abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[id])
echo "cgm_core_ua = $&cgm_core_ua"
echo "gm_master_ua = $&gm_master_ua"
echo "src_line_ua = $&src_line_ua"
echo "cs_line_ua = $&cs_line_ua"
echo "cg_line_ua = $&cg_line_ua"
* each line against its design value, its units over the master's four (src 7, cs 88, cg 4)
let src_line_error_pct = 100*(src_line_ua/(gm_master_ua*7/4) - 1)
let cs_line_error_pct = 100*(cs_line_ua/(gm_master_ua*88/4) - 1)
let cg_line_error_pct = 100*(cg_line_ua/gm_master_ua - 1)
echo "src_line_error_pct = $&src_line_error_pct"
echo "cs_line_error_pct = $&cs_line_error_pct"
echo "cg_line_error_pct = $&cg_line_error_pct"

* saturation margins, Vds - Vdsat
let cg_pfet_margin = v(vdd) - v(xdut.xbias.cg_p) - abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[vdsat])
let sink_p_margin = v(out_p) - @m.xdut.xfol.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n_margin = v(out_n) - @m.xdut.xfol.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
echo "cg_pfet_margin_v = $&cg_pfet_margin"
echo "sink_p_margin_v = $&sink_p_margin"
echo "sink_n_margin_v = $&sink_n_margin"

* gain over the band
ac lin 81 0.4e9 2.0e9
let gain = db(v(gate_p) - v(gate_n)) - db(v(rf_in))
let gain_cg = db(v(gate_p)) - db(v(rf_in))
let gain_cs = db(v(gate_n)) - db(v(rf_in))
let imbalance = abs(gain_cg - gain_cs)
let s11 = db(2*v(src_r)/v(src) - 1)
let zin = v(rf_in)*50/(v(src) - v(src_r))
let phase_error = abs(180/pi*cph(v(gate_p)/(-v(gate_n))))
let cs_divider = db(v(xdut.cs_gate)) - db(v(rf_in))
let follower_p = db(v(out_p)) - db(v(xdut.out_cg))
let follower_n = db(v(out_n)) - db(v(xdut.out_cs))
let gain_min = vecmin(gain)
let gain_cg_min = vecmin(gain_cg)
let gain_cs_min = vecmin(gain_cs)
let imbalance_max = vecmax(imbalance)
let s11_max = vecmax(s11)
let phase_error_max = vecmax(phase_error)
let zin_re_400m = real(zin[0])
let cs_divider_min = vecmin(cs_divider)
let follower_p_min = vecmin(follower_p)
let follower_n_min = vecmin(follower_n)
let pass = (gain_min ge 10.5) and (imbalance_max le 1)
echo "gain_min_db = $&gain_min"
let gain_1g = gain[30]
echo "gain_1g_db = $&gain_1g"
echo "gain_cg_min_db = $&gain_cg_min"
echo "gain_cs_min_db = $&gain_cs_min"
echo "imbalance_max_db = $&imbalance_max"
echo "s11_max_db = $&s11_max"
echo "phase_error_max_deg = $&phase_error_max"
echo "zin_re_400m_ohm = $&zin_re_400m"
echo "cs_divider_min_db = $&cs_divider_min"
echo "follower_p_min_db = $&follower_p_min"
echo "follower_n_min_db = $&follower_n_min"
echo "mc_pass = $&pass"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_band.txt gain gain_cg gain_cs s11 phase_error

* supply rejection, with ripple on vdd alone (vbench, vref and vmix stay steady)
alter vs acmag=0
alter vdd acmag=1
ac dec 40 1e5 2e9
let supply_rejection = -db(v(gate_p) - v(gate_n))
let supply_rejection_min = vecmin(supply_rejection)
let at_min = supply_rejection le supply_rejection_min
let supply_rejection_freq = vecmax(at_min*real(frequency))/1e6
echo "supply_rejection_min_db = $&supply_rejection_min"
echo "supply_rejection_freq_mhz = $&supply_rejection_freq"
.endc
.end
