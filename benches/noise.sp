nenet-balun noise: noise figure from .noise, with the main contributions at 1 GHz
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

* noise factor against a 290 K source
noise v(gate_p, gate_n) vs lin 17 0.4e9 2.0e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
let nf_1g = nf[6]
echo "nf_max_db = $&nf_max"
echo "nf_1g_db = $&nf_1g"
let nf_2g = nf[16]
echo "nf_2g_db = $&nf_2g"
set wr_singlescale
set wr_vecnames
wrdata noise_band.txt nf

* contributions at 1 and 2 GHz, for the post script
noise v(gate_p, gate_n) vs lin 1 1e9 1e9 1
print all > noise_1g.txt
noise v(gate_p, gate_n) vs lin 1 2e9 2e9 1
print all > noise_2g.txt
.endc
.end
