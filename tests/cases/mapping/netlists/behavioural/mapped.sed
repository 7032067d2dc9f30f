s/^  assign _0_\[1\] = q\[0\];$/  always @(posedge clk) q[1] <= q[0];/
