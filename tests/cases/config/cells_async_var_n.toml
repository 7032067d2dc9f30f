# dfrtp_1 with clear_preset_var1 N, which Liberty has and OpenSTA 3.1.0 does not take
[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
clear_preset_var1 = "N"
clear_preset_var2 = "L"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_1108_47 = "IQ", a_1283_21 = "!IQ" }
