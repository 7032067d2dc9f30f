// a kit clock buffer into the CLK pins of eight dfxtp_4, two of them into loaded ports
module timed_path (clk_in, d_high, d_low, q_rise, q_fall);
  input clk_in;
  input d_high;
  input d_low;
  output q_rise;
  output q_fall;
  wire clk_buf;
  wire q_load2, q_load3, q_load4, q_load5, q_load6, q_load7;

  sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk_in), .X(clk_buf));

  sky130_fd_sc_hd__dfxtp_4 rise_flop (.CLK(clk_buf), .D(d_high), .Q(q_rise));
  sky130_fd_sc_hd__dfxtp_4 fall_flop (.CLK(clk_buf), .D(d_low), .Q(q_fall));
  sky130_fd_sc_hd__dfxtp_4 load_flop2 (.CLK(clk_buf), .D(d_high), .Q(q_load2));
  sky130_fd_sc_hd__dfxtp_4 load_flop3 (.CLK(clk_buf), .D(d_high), .Q(q_load3));
  sky130_fd_sc_hd__dfxtp_4 load_flop4 (.CLK(clk_buf), .D(d_high), .Q(q_load4));
  sky130_fd_sc_hd__dfxtp_4 load_flop5 (.CLK(clk_buf), .D(d_low), .Q(q_load5));
  sky130_fd_sc_hd__dfxtp_4 load_flop6 (.CLK(clk_buf), .D(d_low), .Q(q_load6));
  sky130_fd_sc_hd__dfxtp_4 load_flop7 (.CLK(clk_buf), .D(d_low), .Q(q_load7));
endmodule
