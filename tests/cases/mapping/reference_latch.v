// dlxtn_1 as a Yosys latch open on a low enable, for the equivalence of the mapped design with its source
module sky130_fd_sc_hd__dlxtn_1 (GATE_N, D, Q);
  input GATE_N;
  input D;
  output Q;

  \$_DLATCH_N_ _TECHMAP_REPLACE_ (.E(GATE_N), .D(D), .Q(Q));
endmodule
