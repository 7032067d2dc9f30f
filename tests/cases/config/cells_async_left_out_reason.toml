# dfrtp_1 left out of ss with no reason given
[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_1108_47 = "IQ", a_1283_21 = "!IQ" }
left_out = { ss_100C_1v60 = "" }
