# gm/ID look-up data and table

GMID_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
GMID_BUILD ?= build/gmid
PYTHON ?= python3

.PHONY: gmid gmid_test

gmid:
	$(PYTHON) $(GMID_DIR)/generate.py --build $(GMID_BUILD) --table $(GMID_DIR)/table.csv

gmid_test:
	$(PYTHON) -m unittest discover -s $(GMID_DIR) -p 'test_*.py'
