# ------------------------------------------------------------------
# config.mk  stock-flow settings of the sequencer on sky130hd
# ------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# set by seqflow.tcl
$(foreach name,SEQFLOW_NETLIST SEQFLOW_SLOW_LIB SEQFLOW_FAST_LIB,\
  $(if $($(name)),,$(error $(name) is not set, run the flow through flow/seqflow.tcl)))

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

export DESIGN_NAME     = vasgate_seq
export DESIGN_NICKNAME = vasgate_seq
export PLATFORM        = sky130hd

# The netlist comes from the project's own Yosys script, so the flow places
# the gates that the channel benches simulate.
export SYNTH_NETLIST_FILES = $(SEQFLOW_NETLIST)
export SDC_FILE            = $(FLOW_DIR)/vasgate_seq.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# The libraries are chosen in seqflow.tcl, which times the same corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQFLOW_SLOW_LIB)
export FAST_LIB_FILES = $(SEQFLOW_FAST_LIB)

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and seed
# ------------------------------------------------------------------

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
export OR_SEED          = 1
