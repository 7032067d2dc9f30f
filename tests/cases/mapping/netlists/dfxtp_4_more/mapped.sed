s/^  \\$_NOT_  _3_ ($/  sky130_fd_sc_hd__dfxtp_4 _3_ (/
