# nenet_seq on sky130hd, for make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk

NENET_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NENET_ROOT := $(patsubst %/,%,$(dir $(NENET_FLOW)))
PDK_ROOT ?= /opt/pdk
NENET_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

N_FAST ?= 3
N_READY ?= 3

# Design
export DESIGN_NAME = nenet_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(NENET_ROOT)/rtl/nenet_seq.sv
export VERILOG_DEFINES = -DNENET_SKY130
export VERILOG_TOP_PARAMS = N_FAST $(N_FAST) N_READY $(N_READY)
export SDC_FILE = $(NENET_FLOW)/nenet_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Work folders, one per parameter set
export WORK_HOME ?= $(NENET_ROOT)/build/flow
export FLOW_VARIANT ?= fast$(N_FAST)_ready$(N_READY)

# Run
export OR_SEED = 1
export NUM_CORES ?= 2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NENET_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(NENET_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the built tree, so timing is repaired in POST_CTS_TCL
# after the SDC is read again. The flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NENET_FLOW)/post_cts.tcl
export NENET_SEQ_SDC = $(SDC_FILE)
