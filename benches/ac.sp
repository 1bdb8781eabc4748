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

* gain over the band
ac lin 81 0.4e9 2.0e9
let gain = db(v(gate_p) - v(gate_n)) - db(v(rf_in))
let gain_cg = db(v(gate_p)) - db(v(rf_in))
let gain_cs = db(v(gate_n)) - db(v(rf_in))
let imbalance = abs(gain_cg - gain_cs)
let s11 = db(2*v(src_r)/v(src) - 1)
let cs_divider = db(v(xdut.cs_gate)) - db(v(rf_in))
let follower_p = db(v(out_p)) - db(v(xdut.out_cg))
let follower_n = db(v(out_n)) - db(v(xdut.out_cs))
let gain_min = vecmin(gain)
let gain_cg_min = vecmin(gain_cg)
let gain_cs_min = vecmin(gain_cs)
let imbalance_max = vecmax(imbalance)
let s11_max = vecmax(s11)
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
echo "cs_divider_min_db = $&cs_divider_min"
echo "follower_p_min_db = $&follower_p_min"
echo "follower_n_min_db = $&follower_n_min"
echo "mc_pass = $&pass"
.endc
.end
