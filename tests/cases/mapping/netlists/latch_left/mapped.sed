s/^  \\$_NOT_  _3_ ($/  \\$_DLATCH_P_  _3_ (/
