/^  sky130_fd_sc_hd__dlxtn_1 _1_ ($/,/^  );$/ { /\.GATE_N(gate_n),/d }
