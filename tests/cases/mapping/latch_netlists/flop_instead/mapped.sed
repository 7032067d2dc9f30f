s/^  sky130_fd_sc_hd__dlxtn_1 _1_ ($/  sky130_fd_sc_hd__dfxtp_4 _1_ (/
