nenet-balun supply: power while enabled and power-down current with the clock running
.include $ROOT/circuits/nenet_balun.sp
.include $ROOT/benches/mixer_load.sp
.include $ROOT/build/rtl/nenet_seq_gates.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=31.25n
.param t0=20n
.param tedge=200p
.csparam vsupply={vdd}

* the IP's supply, with a meter on the sequencer's share; the reference and the mixer load have their own
vdd vdd 0 {vdd}
vseq_meter vdd vdd_seq 0
vbench vbench 0 {vdd}
vmix vmix 0 0.8
viref vref 0 {vdd}
iref vref iref 20u

* digital inputs with real edges: enabled for 1 us, then powered down with the clock running
vclk clk_source 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 10n 0 {10n+tedge} {vdd})
venable enable 0 pwl(0 0 {t0+2*tclk+1n} 0 {t0+2*tclk+1n+tedge} {vdd} {t0+34*tclk+1n} {vdd} {t0+34*tclk+1n+tedge} 0)

* the sequencer as the PDK's standard cells
xseq vdd_seq 0 clk rst_n enable bias_on fast_charge ready nenet_seq
cready ready 0 20f

* quiet input: 50 Ohm, DC block and pad
rs src_r 0 50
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
save vdd#branch vseq_meter#branch enable bias_on fast_charge
+ @m.xdut.xbias.xmpref.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpf.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmgp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xcgm.xmpb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfol.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xfol.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 100p 4.2u 0 2n

* enabled: 16 clock cycles after the wake has settled
meas tran supply_on avg vdd#branch from=0.6u to=1.1u
let power = -1e3*vsupply*supply_on
echo "power_mw = $&power"

* powered down: 64 clock cycles, from 1 us after enable fell
meas tran supply_off avg vdd#branch from=2.1u to=4.1u
meas tran seq_off avg vseq_meter#branch from=2.1u to=4.1u
let ipd = -1e6*supply_off
let ipd_seq = 1e6*seq_off
echo "ipd_ua = $&ipd"
echo "ipd_seq_ua = $&ipd_seq"

* each leg in power-down
meas tran leg_ref avg @m.xdut.xbias.xmpref.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_src avg @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_cs avg @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_fol avg @m.xdut.xbias.xmpf.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_cg avg @m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_gm avg @m.xdut.xbias.xmgp.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran leg_core avg @m.xdut.xbias.xcgm.xmpb.msky130_fd_pr__pfet_01v8[id] from=2.1u to=4.1u
meas tran follower_p_off avg @m.xdut.xfol.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] from=2.1u to=4.1u
meas tran follower_n_off avg @m.xdut.xfol.xmfn.msky130_fd_pr__nfet_01v8_lvt[id] from=2.1u to=4.1u
meas tran bias_on_max_off_v max v(bias_on) from=2.1u to=4.1u
.endc
.end
