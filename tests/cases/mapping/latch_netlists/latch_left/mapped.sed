s/^  sky130_fd_sc_hd__dlxtn_1 _2_ ($/  \\$_DLATCH_N_  _2_ (/
