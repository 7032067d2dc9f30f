# dfrtp_1 with a clear_preset_var that is no letter of Liberty
[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
clear_preset_var1 = "Q"
clear_preset_var2 = "L"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_1108_47 = "IQ", a_1283_21 = "!IQ" }
