// cfgmux4_1: functional model
`timescale 1ns/10ps
`celldefine
module cfgmux4_1 (A0, A1, A2, A3, S0, S1, S2, S3, S0N, S1N, S2N, S3N, Y);
  input A0, A1, A2, A3, S0, S1, S2, S3, S0N, S1N, S2N, S3N;
  output Y;

  // S0N to S3N are the complements of S0 to S3 in every legal state
  assign Y = (A0 & S0) | (A1 & S1) | (A2 & S2) | (A3 & S3);
endmodule
`endcelldefine
