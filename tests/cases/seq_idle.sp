* nenet_seq gate-level idle bench, included after the corner header

.param tclk=31.25n
.param tedge=200p
.param t0=20n
.csparam vhalf={vdd/2}

x1 vdd 0 clk rst_n enable bias_on fast_charge ready nenet_seq

* Supply and reset pulse
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 100n 0 {100n+tedge} {vdd})

* The clock is a shaped sine with 0.2 ns edges rather than a pulse. ngspice
* stalls with "timestep too small" at pulse and PWL corners when the kit's flops
* are clocked, at step sizes that cannot be predicted.
bclk clk_source 0 v={vdd/2*(1+tanh(55*sin(2*pi*(time-t0)/tclk)))}
rclk clk_source clk 50

* Wake after the idle window, 1 ns after clock edge 26
ven enable 0 pwl(0 0 {t0+26*tclk+1n} 0 {t0+26*tclk+1n+tedge} {vdd})

* Next-stage loads
cbias bias_on 0 10f
cfast fast_charge 0 10f
cready ready 0 10f

.control
set num_threads=1
save vdd#branch clk enable bias_on fast_charge ready x1.clock_gate_gclk
tran 20p 1.2u

* the run must reach its end
meas tran end_check find v(clk) at=1.19u

* idle window of 16 cycles
meas tran idd_idle avg vdd#branch from=0.25u to=0.75u
meas tran gclk_idle_max max v(x1.clock_gate_gclk) from=0.25u to=0.75u
meas tran bias_idle_max max v(bias_on) from=0.25u to=0.75u
meas tran fast_idle_max max v(fast_charge) from=0.25u to=0.75u
meas tran ready_idle_max max v(ready) from=0.25u to=0.75u

* wake
meas tran clk_r1 when v(clk)=vhalf rise=1
meas tran en_r1 when v(enable)=vhalf rise=1
meas tran bo_r1 when v(bias_on)=vhalf rise=1
meas tran fc_r1 when v(fast_charge)=vhalf rise=1
meas tran fc_f1 when v(fast_charge)=vhalf fall=1
meas tran rd_r1 when v(ready)=vhalf rise=1
.endc
