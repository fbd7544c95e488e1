// buf_1: functional model
`timescale 1ns/10ps
`celldefine
module buf_1 (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
`endcelldefine
