// dfrtp_1 and dfsbp_1 as Yosys rising-edge flops cleared or set on a low input, for the equivalence of the mapped design with its source
module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  \$_DFF_PN0_ _TECHMAP_REPLACE_ (.C(CLK), .D(D), .R(RESET_B), .Q(Q));
endmodule

module sky130_fd_sc_hd__dfsbp_1 (CLK, D, SET_B, Q, Q_N);
  input CLK;
  input D;
  input SET_B;
  output Q;
  output Q_N;

  \$_DFF_PN1_ _TECHMAP_REPLACE_ (.C(CLK), .D(D), .R(SET_B), .Q(Q));
  assign Q_N = ~Q;
endmodule
