nenet_seq d_cosim smoke test with a cold wake and a warm wake that drops enable for one cycle

.param vdd=1.8
.param tclk=31.25n
.param t0=20n
.param tedge=200p
.param lag=1n
.csparam vhalf={vdd/2}

* Stimulus, enable moves 1 ns after a rising clock edge
vclk clk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_n 0 pwl(0 0 50n 0 {50n+tedge} {vdd})
ven enable 0 pwl(0 0
+ {t0+8*tclk+lag} 0 {t0+8*tclk+lag+tedge} {vdd}
+ {t0+48*tclk+lag} {vdd} {t0+48*tclk+lag+tedge} 0
+ {t0+64*tclk+lag} 0 {t0+64*tclk+lag+tedge} {vdd}
+ {t0+66*tclk+lag} {vdd} {t0+66*tclk+lag+tedge} 0
+ {t0+67*tclk+lag} 0 {t0+67*tclk+lag+tedge} {vdd}
+ {t0+107*tclk+lag} {vdd} {t0+107*tclk+lag+tedge} 0)

* Sequencer in Icarus. The .vvp path is relative to the directory ngspice runs
* in, and d_cosim delays every output by 1 ns unless delay is given.
aadc [clk rst_n enable] [clk_d rst_n_d enable_d] to_digital
asequencer [clk_d rst_n_d enable_d] [bias_on_d fast_charge_d ready_d] sequencer
adac [bias_on_d fast_charge_d ready_d] [bias_on fast_charge ready] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/nenet_seq.vvp"] delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save clk enable bias_on fast_charge ready
tran 10p 3.65u

meas tran clk_r1 when v(clk)=vhalf rise=1

meas tran en_r1 when v(enable)=vhalf rise=1
meas tran en_r2 when v(enable)=vhalf rise=2
meas tran en_r3 when v(enable)=vhalf rise=3
meas tran en_f1 when v(enable)=vhalf fall=1
meas tran en_f2 when v(enable)=vhalf fall=2
meas tran en_f3 when v(enable)=vhalf fall=3

meas tran bo_r1 when v(bias_on)=vhalf rise=1
meas tran bo_r2 when v(bias_on)=vhalf rise=2
meas tran bo_r3 when v(bias_on)=vhalf rise=3
meas tran bo_r4 when v(bias_on)=vhalf rise=4
meas tran bo_f1 when v(bias_on)=vhalf fall=1
meas tran bo_f2 when v(bias_on)=vhalf fall=2
meas tran bo_f3 when v(bias_on)=vhalf fall=3
meas tran bo_f4 when v(bias_on)=vhalf fall=4

meas tran fc_r1 when v(fast_charge)=vhalf rise=1
meas tran fc_r2 when v(fast_charge)=vhalf rise=2
meas tran fc_r3 when v(fast_charge)=vhalf rise=3
meas tran fc_r4 when v(fast_charge)=vhalf rise=4
meas tran fc_f1 when v(fast_charge)=vhalf fall=1
meas tran fc_f2 when v(fast_charge)=vhalf fall=2
meas tran fc_f3 when v(fast_charge)=vhalf fall=3
meas tran fc_f4 when v(fast_charge)=vhalf fall=4

meas tran rd_r1 when v(ready)=vhalf rise=1
meas tran rd_r2 when v(ready)=vhalf rise=2
meas tran rd_r3 when v(ready)=vhalf rise=3
meas tran rd_f1 when v(ready)=vhalf fall=1
meas tran rd_f2 when v(ready)=vhalf fall=2
meas tran rd_f3 when v(ready)=vhalf fall=3
.endc

.end
