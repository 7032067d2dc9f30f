// eight registers: four cleared and four set by their own active-low asynchronous inputs
module mapping (clk, rst_n, set_n, a, b, low, high);
  input clk;
  input rst_n;
  input set_n;
  input [3:0] a;
  input [3:0] b;
  output reg [3:0] low;
  output reg [3:0] high;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      low <= 4'b0000;
    else
      low <= a + high;

  always @(posedge clk or negedge set_n)
    if (!set_n)
      high <= 4'b1111;
    else
      high <= low ^ b;
endmodule
