// eight registers: a 4-bit counter with synchronous reset and enable, and a 4-bit shift register
module mapping (clk, reset, enable, serial_in, count, shift);
  input clk;
  input reset;
  input enable;
  input serial_in;
  output reg [3:0] count;
  output reg [3:0] shift;

  always @(posedge clk)
    if (reset)
      count <= 4'd0;
    else if (enable)
      count <= count + 4'd1;

  always @(posedge clk)
    shift <= {shift[2:0], serial_in};
endmodule
