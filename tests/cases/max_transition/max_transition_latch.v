// input ports straight into the D and GATE_N pins of one dlxtn_1
module max_transition (clk, d, q);
  input clk;
  input d;
  output q;

  sky130_fd_sc_hd__dlxtn_1 flop (.GATE_N(clk), .D(d), .Q(q));
endmodule
