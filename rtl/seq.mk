# nenet_seq builds for d_cosim and for SPICE, and their checks

N_FAST ?= 3
N_READY ?= 3
PDK_ROOT ?= /opt/pdk

SEQ_BUILD := build/rtl
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := clk rst_n enable bias_on fast_charge ready

.PHONY: seq-vvp seq-gates seq-cosim seq-idle seq-tb seq-params

seq-vvp: $(SEQ_BUILD)/nenet_seq.vvp
seq-gates: $(SEQ_BUILD)/nenet_seq_gates.sp

# Rewritten only when the counts change, so both images follow N_FAST and N_READY
$(SEQ_BUILD)/nenet_seq.params: seq-params
	@mkdir -p $(@D)
	@echo "N_FAST=$(N_FAST) N_READY=$(N_READY)" | cmp -s - $@ || \
		echo "N_FAST=$(N_FAST) N_READY=$(N_READY)" > $@

$(SEQ_BUILD)/nenet_seq.vvp: rtl/nenet_seq.sv rtl/nenet_seq_cosim.sv $(SEQ_BUILD)/nenet_seq.params
	iverilog -g2012 -Wall -s nenet_seq_cosim \
		-P nenet_seq_cosim.N_FAST=$(N_FAST) -P nenet_seq_cosim.N_READY=$(N_READY) \
		-o $@ rtl/nenet_seq.sv rtl/nenet_seq_cosim.sv

# abc hangs with a long TMPDIR when TERM is unset, as in CI
$(SEQ_BUILD)/nenet_seq_gates.json: rtl/nenet_seq.sv rtl/nenet_seq_synth.tcl $(SEQ_BUILD)/nenet_seq.params
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_GATES=$(SEQ_BUILD)/nenet_seq_gates \
		N_FAST=$(N_FAST) N_READY=$(N_READY) \
		yosys -q -l $(SEQ_BUILD)/nenet_seq_synth.log -c rtl/nenet_seq_synth.tcl

$(SEQ_BUILD)/nenet_seq_gates.sp: $(SEQ_BUILD)/nenet_seq_gates.json rtl/gates_to_spice.py
	python3 rtl/gates_to_spice.py $< $(SEQ_CELL_SPICE) $@ \
		--top nenet_seq --ports "$(SEQ_PORTS)"

seq-cosim: $(SEQ_BUILD)/nenet_seq.vvp
	python3 tests/seq/run_cosim.py --log build/seqtest/cosim.log

seq-idle: $(SEQ_BUILD)/nenet_seq_gates.sp
	PDK_ROOT=$(PDK_ROOT) python3 tests/seq/run_idle.py --corner tt
	PDK_ROOT=$(PDK_ROOT) python3 tests/seq/run_idle.py --corner ff_hot

seq-tb:
	python3 tb/run_bench.py --check
