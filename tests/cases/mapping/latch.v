// four latches, open while gate_n is low
module mapping (gate_n, d, q);
  input gate_n;
  input [3:0] d;
  output reg [3:0] q;

  always @*
    if (!gate_n)
      q = d;
endmodule
