# The ports are timed against a virtual clock. The latch's enable is the block's one real clock, of the same period
# and opening at half of it, so that D, launched from the ports, settles before the latch opens and is checked
# against the closing edge, and Q launches from the opening edge.
set period 2.0
create_clock -name virtual_clock -period $period
create_clock -name latch_clock -period $period -waveform [list [expr {$period / 2}] $period] [get_ports latch_clock]
set_input_delay 0.4 -clock virtual_clock [all_inputs -no_clocks]
set_output_delay 0.4 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell obc_clkbuf_x4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
