# nenet-balun

SIGNOFF ?= signoff
CONFIG := signoff/nenet_balun.toml
# the project's own Python with NumPy and gdstk, ahead of the machine's, also for signoff's scripts
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/gds/lna_core.gds
RUN := build/signoff/nenet_balun
CROSSINGS := ff_lowv_hot ff_highrc ff_highrc_cold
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

typ: rtl gds | $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0

# every bench runs; the target fails at the end if any row missed
corners: rtl gds | $(VENV)/ready
	@status=0; for bench in ac noise twotone; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || status=1; \
	done; exit $$status

mc: rtl gds | $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold --samples $(SAMPLES) --at vdd=$(VDD); \
	    status=$$?; $(PYTHON) benches/mc_table.py build/signoff/nenet_balun.sim.ac/spec/ac && exit $$status

wake: rtl gds | $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) wake --samples 0

test: rtl | $(VENV)/ready
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) --no-print-directory gmid_test
	$(MAKE) --no-print-directory seq-cosim
	$(PYTHON) gmid/generate.py --build build/gmid --table build/gmid/table.csv
	cmp gmid/table.csv build/gmid/table.csv

# each block's shortest bench once at the crossings of the specification's ranges; not part of CI
# a missed row does not stop the others; the target fails at the end if any bench missed
crossings: rtl gds | $(VENV)/ready
	@status=0; for corner in $(CROSSINGS); do \
	    for bench in ac noise cgm_loop wake; do \
	        $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	    $(SIGNOFF) sim crossings/core.toml core --corner $$corner || status=1; \
	done; exit $$status

check: test gds | $(VENV)/ready
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/lna_core.toml
	$(SIGNOFF) run $(CONFIG)

gds: $(GDS)

$(GDS): layout/lna_core.py | $(VENV)/ready
	@mkdir -p $(dir $@)
	$(PYTHON) layout/lna_core.py $@

layout: $(GDS) | $(VENV)/ready
	$(KLAYOUT_PYTHON) layout/snapshot.py $(GDS) doc/lna_core.png
	$(SIGNOFF) extract signoff/lna_core.toml lna_core

# the model's parameters at every corner, the transistor mismatch run beside it, then its records
model: rtl gds | $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) model --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold --samples $(SAMPLES) --at vdd=$(VDD) || \
	    echo "make model: the transistor run missed a row (make mc lists them); records.py still reads every sample" >&2
	$(PYTHON) model/records.py --params build/signoff/nenet_balun.sim.model/spec/model \
	    --mc build/signoff/nenet_balun.sim.ac/spec/ac --out model/records

# the sequencer's testbench, then its flow and timing
seq: seq-tb | $(VENV)/ready
	flow/run.sh

# plots and tables from the last sign-off run and the model's records
datasheet: $(RUN)/report.json | $(VENV)/plots
	$(PYTHON) doc/datasheet.py --run $(RUN) --records model/records --out doc

$(RUN)/report.json:
	$(MAKE) --no-print-directory check

$(VENV)/ready:
	$(or $(shell command -v python3.11),python3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check 'numpy>=1.26,<3' 'gdstk>=0.9,<2'
	touch $@

# matplotlib, for the datasheet's plots only
$(VENV)/plots: $(VENV)/ready
	$(VENV)/bin/pip install -q --disable-pip-version-check 'matplotlib>=3.7,<4'
	touch $@

clean:
	rm -rf build
