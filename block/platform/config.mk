OBCELL_ROOT := $(abspath $(PLATFORM_DIR)/../..)
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_FLOW := $(FLOW_HOME)/platforms/ihp-sg13g2

export PROCESS = ihp-sg13g2

# TECHNOLOGY AND LIBRARY
export TECH_LEF = $(KIT_STDCELL)/lef/sg13g2_tech.lef
export SC_LEF = $(OBCELL_ROOT)/build/lef/obcell_site.lef
export ADDITIONAL_LEFS += $(sort $(filter-out %/obcell_site.lef,$(wildcard $(OBCELL_ROOT)/build/lef/*.lef)))
# The project's Makefile passes LIB_FILES, the typical Liberty that obcell names.
ifeq ($(LIB_FILES),)
$(error LIB_FILES must name obcell's typical Liberty; run the flow through the project's Makefile)
endif
export LIB_FILES
export GDS_FILES = $(sort $(wildcard $(OBCELL_ROOT)/build/gds/obc_*.gds))

export DONT_USE_CELLS = obc_tap obc_fill_x1
export FILL_CELLS = obc_fill_x1

# SYNTHESIS
export TIEHI_CELL_AND_PORT = obc_tie HI
export TIELO_CELL_AND_PORT = obc_tie LO
export MIN_BUF_CELL_AND_PORTS = obc_buf_x2 A X
export ABC_DRIVER_CELL = obc_buf_x2
export ABC_LOAD_IN_FF = 5.0

# FLOORPLAN
export PLACE_SITE = obcSite
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# PLACE, CLOCK TREE AND ROUTE
export PLACE_DENSITY ?= 0.5
export CTS_BUF_CELL = obc_clkbuf_x4
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export OR_SEED = 4217
# OpenROAD's results differ with its thread count, so every machine runs the flow on two threads.
export NUM_CORES = 2

# Both hooks keep the structural netlist as written: floorplan repair may unbuffer and
# timing-driven global placement removes every buffer that the flow did not insert.
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL = $(PLATFORM_DIR)/dont_touch.tcl

# FINAL
export KLAYOUT_TECH_FILE = $(KIT_FLOW)/sg13g2.lyt
export KLAYOUT_LAYER_FILE = $(KIT_FLOW)/sg13g2.lyp
export RCX_RULES = $(KIT_FLOW)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
