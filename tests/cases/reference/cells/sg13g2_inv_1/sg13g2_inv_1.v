// sg13g2_inv_1: functional model for the reference run
`timescale 1ns/10ps
`celldefine
module sg13g2_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
`endcelldefine
