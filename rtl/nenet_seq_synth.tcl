# Yosys synthesis of nenet_seq to sky130_fd_sc_hd, run as yosys -c

set liberty  $::env(SEQ_LIBERTY)
set n_fast   $::env(N_FAST)
set n_ready  $::env(N_READY)
set out_base $::env(SEQ_GATES)
set rtl_dir  [file dirname [info script]]

# Keep to plain cells on VPWR, VGND, VPB and VNB
set dont_use {-dont_use *lpflow* -dont_use *probe*}

yosys read_liberty -lib $liberty
yosys read_verilog -sv -DNENET_SKY130 $rtl_dir/nenet_seq.sv
yosys chparam -set N_FAST $n_fast -set N_READY $n_ready nenet_seq
yosys hierarchy -check -top nenet_seq

yosys synth -top nenet_seq -flatten
yosys {*}"dfflibmap -liberty $liberty $dont_use"
yosys {*}"abc -liberty $liberty $dont_use"
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys rename -enumerate -pattern u% c:*
yosys rename -enumerate -pattern n% w:*
yosys check -assert
yosys tee -o $out_base.stat stat -liberty $liberty

yosys write_verilog -noattr $out_base.v
yosys write_json $out_base.json
