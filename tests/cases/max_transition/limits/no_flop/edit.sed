s/cell ("sky130_fd_sc_hd__dfxtp_4")/cell ("sky130_fd_sc_hd__dfxtp_1")/
