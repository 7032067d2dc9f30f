# Cells with a clear, a preset and both, as the kit's ff groups give them. dfbbp_1's state nodes
# were read from its extracted netlist and this file is never simulated.

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_4"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_891_413 = "IQ", a_1062_300 = "!IQ" }

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_1108_47 = "IQ", a_1283_21 = "!IQ" }
left_out = { ss_100C_1v60 = "the ss kit median missed" }

[[cell]]
name = "sky130_fd_sc_hd__dfsbp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
preset = "!SET_B"
constrained = ["D"]
functions = { Q = "IQ", Q_N = "IQ_N" }
state_nodes = { a_1028_413 = "IQ", a_1178_261 = "!IQ" }

[[cell]]
name = "sky130_fd_sc_hd__dfbbp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
preset = "!SET_B"
clear_preset_var1 = "H"
clear_preset_var2 = "L"
constrained = ["D"]
functions = { Q = "IQ", Q_N = "IQ_N" }
state_nodes = { a_1429_21 = "IQ", a_1255_47 = "!IQ" }
