// tie_1: functional model
`timescale 1ns/10ps
`celldefine
module tie_1 (HI, LO);
  output HI, LO;

  assign HI = 1;
  assign LO = 0;
endmodule
`endcelldefine
