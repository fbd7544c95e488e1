// buf_4: functional model
`timescale 1ns/10ps
`celldefine
module buf_4 (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
`endcelldefine
