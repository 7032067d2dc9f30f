// input ports straight into the D and CLK pins of one dfxtp_4
module max_transition (clk, d, q);
  input clk;
  input d;
  output q;

  sky130_fd_sc_hd__dfxtp_4 flop (.CLK(clk), .D(d), .Q(q));
endmodule
