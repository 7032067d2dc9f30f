s/^  sky130_fd_sc_hd__dfxtp_4 _2_ ($/  sky130_fd_sc_hd__dfxtp_1 _2_ (/
