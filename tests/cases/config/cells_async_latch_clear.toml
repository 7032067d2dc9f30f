# a latch with a clear, which only an ff may have here
[[cell]]
name = "sky130_fd_sc_hd__dlxtn_1"
storage = "latch"
clocked_on = "!GATE_N"
next_state = "D"
clear = "!RESET_B"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_560_47 = "IQ", a_715_21 = "!IQ" }
