nenet-balun cgm_loop: loop gain of the constant-gm core at its operating point

vdd vdd 0 {vdd}

* the core alone, its loop broken between the wide branch's gate and the diode
xcgm vdd 0 drive sense pcore cgm_core

* DC closes through the inductor, the ac test signal enters through the capacitor
lbreak drive sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* The isolated core also has a zero-current solution, which bias_tree leaves through its start-up.
* Ten nanoamperes into the diode do the same here and move the operating point by under 0.1 %.
istart 0 drive 10n

* the whole tree, enabled and unloaded, for the core's current in place
* signoff supplies a cell's netlist only to a deck that instantiates it, so this instance is also
* what brings in cgm_core.
viref vref 0 {vdd}
iref vref iref 20u
xtree vdd 0 iref vdd 0 cg_gate cas_gate src_ref src_gate cs_ref cs_gate fol_gate bias_tree

.control
set num_threads=1
op
let core_ua = 1e6*@m.xcgm.xmb.msky130_fd_pr__nfet_01v8[id]
let tree_ua = 1e6*@m.xtree.xcgm.xmb.msky130_fd_pr__nfet_01v8[id]
echo "cgm_core_ua = $&core_ua"
echo "cgm_tree_ua = $&tree_ua"

ac lin 1 10 10
let loop = v(drive)/v(sense)
let loop_gain = mag(loop)
let loop_phase = 180/pi*ph(loop)
echo "cgm_loop_gain = $&loop_gain"
echo "cgm_loop_phase_deg = $&loop_phase"
.endc
.end
