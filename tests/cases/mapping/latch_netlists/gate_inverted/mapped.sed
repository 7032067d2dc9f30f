/^  sky130_fd_sc_hd__dlxtn_1 _2_ ($/,/^  );$/ s/\.GATE_N(gate_n),/.GATE_N(_4_),/
