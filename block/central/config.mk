export DESIGN_NAME = obc_central
export DESIGN_NICKNAME = central
# The kit platform's name, so that the flow finds its GDS layer map; the files are ours.
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))/../platform)

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG)))/central.v
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG)))/central.sdc

# Five rows of 3.36 um between margins that keep the core on the 0.48 um and 0.42 um tracks
export DIE_AREA = 0 0 48.96 27.72
export CORE_AREA = 4.80 5.04 44.16 21.84

# The netlist is structural: synthesis only reads and links it.
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export SKIP_LAST_GASP = 1

