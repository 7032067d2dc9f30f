// six registers: a 4-bit word loaded while load is high and a 2-bit flag loaded while hold_n is low
module mapping (clk, load, hold_n, a, b, word, flag);
  input clk;
  input load;
  input hold_n;
  input [3:0] a;
  input [1:0] b;
  output reg [3:0] word;
  output reg [1:0] flag;

  always @(posedge clk)
    if (load)
      word <= a ^ {flag, flag};

  always @(posedge clk)
    if (!hold_n)
      flag <= b & word[1:0];
endmodule
