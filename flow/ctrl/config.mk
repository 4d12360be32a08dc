# ----------------------------------------------------------------------
# config.mk               ORFS settings of the routed ctrl block
# ----------------------------------------------------------------------
# CTRL_NETLIST and CTRL_FLOW_DIR are passed in by laboost/flow.py.

export DESIGN_NAME         = ctrl
export DESIGN_NICKNAME     = ctrl
export PLATFORM            = ihp-sg13g2

# design
# The netlist of make ctrl goes in as it is, so the stage's SPICE and the
# routed block hold the same cells.
export SYNTH_NETLIST_FILES = $(CTRL_NETLIST)
export VERILOG_FILES       = $(CTRL_NETLIST)
export SDC_FILE            = $(CTRL_FLOW_DIR)/ctrl.sdc

# corners
KIT_LIBS                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(KIT_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(KIT_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The stock power grid puts TopMetal1 stripes 75.6 um apart, 13.6 um in,
# so the core must be wider than the cells alone would need.
export DIE_AREA            = 0 0 125 125
export CORE_AREA           = 17.5 17.5 107.5 107.5
export PLACE_DENSITY       = 0.60

# The phase gaps are the delays of these exact cells and wires, so every
# cell and net is dont_touch and no port gets a buffer.
# global_connect skips dont_touch cells, so the freeze is lifted while the
# power grid connects them.
export PRE_FLOORPLAN_TCL   = $(CTRL_FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL         = $(CTRL_FLOW_DIR)/touch.tcl
export POST_PDN_TCL        = $(CTRL_FLOW_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS   = 1
export SKIP_GATE_CLONING   = 1
export SKIP_PIN_SWAP       = 1
export SKIP_LAST_GASP      = 1
