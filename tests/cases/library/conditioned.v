// one scan flop and one enable flop on shared inputs
module conditioned (clk, d, scd, sce, de, q_scan, q_enable);
  input clk, d, scd, sce, de;
  output q_scan, q_enable;

  sky130_fd_sc_hd__sdfxtp_2 scan (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q_scan));
  sky130_fd_sc_hd__edfxtp_1 enable (.CLK(clk), .D(d), .DE(de), .Q(q_enable));
endmodule
