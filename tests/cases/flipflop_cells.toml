[obc_dff_x1]
kind = "flip-flop"
kit = "sg13g2_dfrbpq_1"
drive = 1
pins = { D = "input", CLK = "input", Q = "output" }
functions = { Q = "IQ" }
ff = { clocked_on = "CLK", next_state = "D" }
