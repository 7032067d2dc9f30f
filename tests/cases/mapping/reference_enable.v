// edfxtp_1 as a Yosys rising-edge flop loaded while DE is high, for the equivalence of the mapped design with its source
module sky130_fd_sc_hd__edfxtp_1 (CLK, D, DE, Q);
  input CLK;
  input D;
  input DE;
  output Q;

  \$_DFFE_PP_ _TECHMAP_REPLACE_ (.C(CLK), .D(D), .E(DE), .Q(Q));
endmodule
