// cfgpor_1: functional model
`timescale 1ns/10ps
`celldefine
module cfgpor_1 (CLR);
  output CLR;
  reg CLR;

  // clear for the first 500 ns, as the supply would ramp
  initial begin
    CLR = 1'b1;
    #500 CLR = 1'b0;
  end
endmodule
`endcelldefine
