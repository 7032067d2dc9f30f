s/^  sky130_fd_sc_hd__dfxtp_4 _2_ ($/  \\$_DFF_P_  _2_ (/
