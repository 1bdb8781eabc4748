nenet-balun wake: whole circuit with the sequencer, four wakes with a 1 GHz tone
.include $ROOT/circuits/nenet_balun.sp
.include $ROOT/benches/mixer_load.sp

.param tclk=31.25n
.param t0=20n
.param tedge=200p
.param lag=1n
.param window=500n
* rising enable edges, each 1 ns after a rising clock edge so that the synchroniser takes its full two cycles
.param rise1={t0+4*tclk+lag}
.param rise2={t0+52*tclk+lag}
.param rise3={t0+75*tclk+lag}
.param rise4={t0+98*tclk+lag}
.param drop4={t0+101*tclk+lag}
.param rise5={t0+102*tclk+lag}
.csparam tstop={rise5+window}
.csparam vhalf={vdd/2}

* supplies; each copy has its own reference current, the mixer loads their own supply
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmix vmix 0 0.8
viref vref 0 {vdd}
iref_wake vref iref_wake 20u
iref_ref vref iref_ref 20u

* digital inputs with real edges; the clock comes through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 10n 0 {10n+tedge} {vdd})
* cold wake, wake after 1 us and after 200 ns of power-down, then an enable drop of one cycle during fast-charge
venable enable 0 pwl(0 0
+ {rise1} 0 {rise1+tedge} {vdd} {rise1+window} {vdd} {rise1+window+tedge} 0
+ {rise2-1u} 0 {rise2-1u+tedge} 0
+ {rise2} 0 {rise2+tedge} {vdd} {rise3-200n} {vdd} {rise3-200n+tedge} 0
+ {rise3} 0 {rise3+tedge} {vdd} {rise4-200n} {vdd} {rise4-200n+tedge} 0
+ {rise4} 0 {rise4+tedge} {vdd} {drop4} {vdd} {drop4+tedge} 0
+ {rise5} 0 {rise5+tedge} {vdd})

* sequencer in Icarus
aadc [clk rst_n enable] [clk_d rst_n_d enable_d] to_digital
aseq [clk_d rst_n_d enable_d] [bias_on_d fast_charge_d ready_d] sequencer
adac [bias_on_d fast_charge_d ready_d] [bias_on fast_charge ready] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nenet_seq.vvp"] delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
cready ready 0 20f

* 1 GHz tone of -30 dBm available, applied from 40 ns before each wake until power-down and off
* in between, so that the simulator can take long steps while the circuit is powered down
vtone_on tone_on 0 pwl(0 0
+ {rise1-40n} 0 {rise1-38n} 1 {rise1+window} 1 {rise1+window+2n} 0
+ {rise2-40n} 0 {rise2-38n} 1 {rise3-200n} 1 {rise3-198n} 0
+ {rise3-40n} 0 {rise3-38n} 1 {rise4-200n} 1 {rise4-198n} 0
+ {rise4-40n} 0 {rise4-38n} 1)
btone src 0 v = 0.02*sin(6.283185307e9*time)*v(tone_on)

* woken copy
rs_wake src src_wake 50
cblock_wake src_wake rf_in 100p
cpad_wake rf_in 0 150f
xwake vdd 0 rf_in out_p out_n iref_wake bias_on fast_charge nenet_balun
xload_p_wake out_p gate_p vbench vmix 0 mixer_load
xload_n_wake out_n gate_n vbench vmix 0 mixer_load

* steady-state reference copy, biased from the start
von_ref bias_on_ref 0 {vdd}
vfast_ref fast_charge_ref 0 0
rs_ref src src_ref 50
cblock_ref src_ref rf_in_ref 100p
cpad_ref rf_in_ref 0 150f
xref vdd 0 rf_in_ref ref_p ref_n iref_ref bias_on_ref fast_charge_ref nenet_balun
xload_p_ref ref_p ref_gate_p vbench vmix 0 mixer_load
xload_n_ref ref_n ref_gate_n vbench vmix 0 mixer_load

* SPARSE loses its pivots on this netlist in transient (timestep too small), KLU does not
.option klu

.control
set num_threads=1
save enable ready fast_charge rf_in gate_p gate_n ref_gate_p ref_gate_n
+ xwake.cg_gate xwake.src_gate xwake.cs_gate xwake.cs_ref xwake.xbias.xcgm.ref xref.xbias.xcgm.ref
tran 50p $&tstop 0 1n

* bias at each fall of fast_charge (the fourth is the interrupted one)
let cs_offset = 1000*(v(xwake.cs_gate) - v(xwake.cs_ref))
* the constant-gm core's current, as its resistor's voltage against the reference copy's
let cgm_share = v(xwake.xbias.xcgm.ref)/v(xref.xbias.xcgm.ref)
foreach fall 1 2 3 4 5
  meas tran fall_t_$fall when v(fast_charge)=vhalf fall=$fall
  meas tran cg_gate_v_fall$fall find v(xwake.cg_gate) when v(fast_charge)=vhalf fall=$fall
  meas tran src_gate_v_fall$fall find v(xwake.src_gate) when v(fast_charge)=vhalf fall=$fall
  meas tran cs_offset_mv_fall$fall find cs_offset when v(fast_charge)=vhalf fall=$fall
  meas tran rf_in_v_fall$fall find v(rf_in) when v(fast_charge)=vhalf fall=$fall
  meas tran cgm_share_fall$fall find cgm_share when v(fast_charge)=vhalf fall=$fall
end
let cgm_startup_share = cgm_share_fall1
foreach fall 2 3 4 5
  if cgm_share_fall$fall < cgm_startup_share
    let cgm_startup_share = cgm_share_fall$fall
  end
end
echo "cgm_startup_share = $&cgm_startup_share"

* record for the settling script
let out = v(gate_p) - v(gate_n)
let out_ref = v(ref_gate_p) - v(ref_gate_n)
linearize enable ready fast_charge rf_in out out_ref
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt enable ready fast_charge rf_in out out_ref
.endc
.end
