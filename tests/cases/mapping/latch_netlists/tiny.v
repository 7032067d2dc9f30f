// Source of before.v and mapped.v, which Yosys 0.69 wrote (write_verilog -noexpr -noattr)
// after synth -flatten -noabc and after dfflibmap with a Liberty file holding only the kit's
// dlxtn_1 at tt_025C_1v80.
module tiny (gate_n, d, q);
  input gate_n;
  input d;
  output reg [1:0] q;

  always @*
    if (!gate_n)
      q = {q[0], !d};
endmodule
