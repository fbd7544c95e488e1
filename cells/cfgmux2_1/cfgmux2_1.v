// cfgmux2_1: functional model
`timescale 1ns/10ps
`celldefine
module cfgmux2_1 (A0, A1, S, SN, Y);
  input A0, A1, S, SN;
  output Y;

  // SN is the complement of S in every legal state. Outside them a
  // transmission gate passes its input through either of its devices, as in
  // the transistor netlist.
  assign Y = (A1 & (S | ~SN)) | (A0 & (SN | ~S));
endmodule
`endcelldefine
