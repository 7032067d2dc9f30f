# dfrtp_1 with a clear_preset_var pair but neither clear nor preset
[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear_preset_var1 = "L"
clear_preset_var2 = "H"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_1108_47 = "IQ", a_1283_21 = "!IQ" }
