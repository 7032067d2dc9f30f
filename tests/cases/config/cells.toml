# Functions follow the kit's ff and latch groups. state_nodes name the extracted netlist's
# storage loop nodes (Magic's names), which every trial sets with .ic.

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_4"
storage = "ff"
clocked_on = "CLK"
next_state = "D"
constrained = ["D"]
functions = { Q = "IQ" }
state_nodes = { a_891_413 = "IQ", a_1062_300 = "!IQ" }
