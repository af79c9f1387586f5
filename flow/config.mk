# rkz_lo on sky130hd (OpenROAD-flow-scripts)
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>, from a work folder outside
# the repository (flow/flow.mk, flow/run.py). Paths count from this file's folder.
RKZ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
RKZ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rkz_lo
export DESIGN_NICKNAME = rkz_lo
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RKZ_FLOW)/../rtl/rkz_lo.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RKZ_FLOW)/rkz_lo.sdc

# the flow repairs at both corners the rows judge
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(RKZ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(RKZ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a fixed die: about 40 cells in a 40 x 40 um core, the PDN's met4/met5 stripes
# (27 um pitch) cross it twice each
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# hold repaired with 0.1 ns to spare at the fast corner
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED   = 11
export NUM_CORES ?= 2
