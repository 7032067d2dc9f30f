s/^  sky130_fd_sc_hd__dlxtn_1 _2_ ($/  \\$_NOT_  _2_ (/
