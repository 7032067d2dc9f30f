/^  sky130_fd_sc_hd__dfxtp_4 _2_ ($/,/^  );$/ s/\.CLK(clk),/.CLK(_4_),/
