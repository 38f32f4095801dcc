# The central block has no register, so a virtual clock times port to port.
set period 2.0
create_clock -name virtual_clock -period $period
set_input_delay 0.4 -clock virtual_clock [all_inputs]
set_output_delay 0.4 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell obc_clkbuf_x4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
