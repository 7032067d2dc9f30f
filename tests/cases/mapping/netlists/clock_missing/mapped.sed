/^  sky130_fd_sc_hd__dfxtp_4 _1_ ($/,/^  );$/ { /\.CLK(clk),/d }
