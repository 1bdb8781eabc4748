nenet-balun twotone: third-order intermodulation with tones at 0.9 and 1.0 GHz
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

* two tones of -20 dBm available each, from 50 Ohm, then DC block and pad
* At -30 dBm the third-order products fall to the simulator's floor (about 75 dB below the tones,
* seen as an intercept that no longer moves 1:1 with input power), so the tones are set 10 dB higher.
* a second run 6 dB lower shows the slope of the second-order products
.param tone=0.0632
vtone1 src tone2 dc 0 sin(0 {tone} 0.9e9)
vtone2 tone2 0 dc 0 sin(0 {tone} 1.0e9)
rs src src_r 50
cblock src_r rf_in 100p
cpad rf_in 0 150f

xdut vdd 0 rf_in out_p out_n iref bias_on fast_charge nenet_balun

* mixer transconductor gates, AC-coupled and biased at 0.8 V
xload_p out_p gate_p vbench vmix 0 mixer_load
xload_n out_n gate_n vbench vmix 0 mixer_load

* SPARSE loses its pivots on this netlist in transient (timestep too small), KLU does not
.option klu

.control
set num_threads=1
save v(src) v(gate_p) v(gate_n)

* 30 ns to settle the DC block and the CS gate coupling, then a 10 ns window on the 100 MHz grid
tran 5p 40n 0 5p
let out = v(gate_p) - v(gate_n)
linearize v(src) out
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata twotone.txt v(src) out

alterparam tone=0.0316
reset
tran 5p 40n 0 5p
let out = v(gate_p) - v(gate_n)
linearize v(src) out
wrdata twotone_second.txt v(src) out
.endc
.end
