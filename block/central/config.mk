export DESIGN_NAME = obc_central
export DESIGN_NICKNAME = central
# The kit platform's name, so that the flow finds its GDS layer map; the files are ours.
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))/../platform)

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG)))/central.v
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG)))/central.sdc

# Five rows of 3.36 um. The floorplan snaps the core's corners to whole rows from the die's
# origin (IFP-0028), so the core starts and ends on a multiple of 3.36 um.
export DIE_AREA = 0 0 48.96 23.52
export CORE_AREA = 4.80 3.36 44.16 20.16

# The netlist is structural: synthesis only reads and links it.
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export SKIP_LAST_GASP = 1

