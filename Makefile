# nenet-balun

SIGNOFF ?= signoff
CONFIG := signoff/nenet_balun.toml
PYTHON ?= python3
VDD ?= 1.62
SAMPLES ?= 200
N_FAST ?= 3
N_READY ?= 3
export N_FAST N_READY

include gmid/gmid.mk
include rtl/seq.mk

.PHONY: all typ corners mc wake check test rtl layout model seq datasheet clean

all: rtl

rtl: seq-vvp seq-gates

typ: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0

corners: rtl
	$(SIGNOFF) sim $(CONFIG) ac --samples 0
	$(SIGNOFF) sim $(CONFIG) noise --samples 0
	$(SIGNOFF) sim $(CONFIG) twotone --samples 0

mc: rtl
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold --samples $(SAMPLES) --at vdd=$(VDD)

wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake --samples 0

test: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) --no-print-directory gmid_test
	$(MAKE) --no-print-directory seq-cosim
	$(PYTHON) gmid/generate.py --build build/gmid --table build/gmid/table.csv
	cmp gmid/table.csv build/gmid/table.csv

check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

layout:
	@echo "make layout: the gdstk script for lna_core and its extraction are not built yet" >&2
	@exit 1

model:
	@echo "make model: the Python model and its yield sweep are not built yet" >&2
	@exit 1

seq:
	@echo "make seq: the sequencer's self-checking Icarus bench and OpenROAD flow are not built yet" >&2
	@exit 1

datasheet:
	@echo "make datasheet: the datasheet and its plots are not built yet" >&2
	@exit 1

clean:
	rm -rf build
