# nenet-balun

SIGNOFF ?= signoff
CONFIG := signoff/nenet_balun.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/gds/lna_core.gds
CROSSINGS := ff_lowv_hot ss_highrc_hot ff_highrc
VDD ?= 1.62
SAMPLES ?= 200
N_FAST ?= 3
N_READY ?= 3
export N_FAST N_READY

include gmid/gmid.mk
include rtl/seq.mk

.PHONY: all typ corners mc wake crossings check test rtl gds layout model seq datasheet clean

all: rtl gds

rtl: seq-vvp seq-gates

typ: rtl gds
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0

corners: rtl gds
	$(SIGNOFF) sim $(CONFIG) ac --samples 0
	$(SIGNOFF) sim $(CONFIG) noise --samples 0
	$(SIGNOFF) sim $(CONFIG) twotone --samples 0

mc: rtl gds
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold --samples $(SAMPLES) --at vdd=$(VDD); \
	    status=$$?; $(PYTHON) benches/mc_table.py build/signoff/nenet_balun.sim.ac/spec/ac && exit $$status

wake: rtl gds
	$(SIGNOFF) sim $(CONFIG) wake --samples 0

test: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) --no-print-directory gmid_test
	$(MAKE) --no-print-directory seq-cosim
	$(PYTHON) gmid/generate.py --build build/gmid --table build/gmid/table.csv
	cmp gmid/table.csv build/gmid/table.csv

# each block's shortest bench once at the crossings of the specification's ranges; not part of CI
# a missed row does not stop the others; the target fails at the end if any bench missed
crossings: rtl gds
	@status=0; for corner in $(CROSSINGS); do \
	    for bench in ac noise cgm_loop wake; do \
	        $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	    $(SIGNOFF) sim crossings/core.toml core --corner $$corner || status=1; \
	done; exit $$status

check: test gds
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/lna_core.toml
	$(SIGNOFF) run $(CONFIG)

gds: $(GDS)

$(GDS): layout/lna_core.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/lna_core.py $@

layout: $(GDS)
	$(KLAYOUT_PYTHON) layout/snapshot.py $(GDS) doc/lna_core.png
	$(SIGNOFF) extract signoff/lna_core.toml lna_core

model:
	@echo "make model: the Python model and its yield sweep are not built yet" >&2
	@exit 1

# the sequencer's testbench, then its flow and timing
seq: seq-tb
	flow/run.sh

datasheet:
	@echo "make datasheet: the datasheet and its plots are not built yet" >&2
	@exit 1

clean:
	rm -rf build
