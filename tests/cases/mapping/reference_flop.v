// dfxtp_4 as a Yosys rising-edge flop, for the equivalence of the mapped design with its source
module sky130_fd_sc_hd__dfxtp_4 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  \$_DFF_P_ _TECHMAP_REPLACE_ (.C(CLK), .D(D), .Q(Q));
endmodule
