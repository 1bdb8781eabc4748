nenet-balun core: lna_core alone from the bench's own bias, loaded by the followers and mixer gates
.include $ROOT/circuits/lna_core.sp
.include $ROOT/circuits/followers.sp
.include $ROOT/benches/mixer_load.sp

* supplies and bias; the replicas take their tt design currents (M3 1/48, M2 1/16), cg_gate and the
* cascode a fixed voltage
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmix vmix 0 0.8
isrc vbench src_ref 34u
rsrc src_ref src_gate 50k
ics vbench cs_ref 440u
vcg cg_gate 0 1.35
vcas cas_gate 0 1.35
ifol vbench fol_gate 50u
xfolref fol_gate fol_gate 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* 50 Ohm source, DC block and pad
vs src 0 dc 0 ac 2
rs src src_r 50
cblock src_r rf_in 100p
cpad rf_in 0 150f

xcore vdd 0 rf_in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate lna_core
xfol vdd 0 out_cg out_cs out_p out_n fol_gate followers
xload_p out_p gate_p vbench vmix 0 mixer_load
xload_n out_n gate_n vbench vmix 0 mixer_load

.control
set num_threads=1
op
echo "core_rf_in_v = $&v(rf_in)"
ac lin 81 0.4e9 2.0e9
let gain = db(v(out_cg) - v(out_cs)) - db(v(rf_in))
let gain_min = vecmin(gain)
echo "core_gain_min_db = $&gain_min"
.endc
.end
