// Test netlist of the routed check
module small (WE, CLR, D, IN, OUT);
  input WE, CLR, D;
  input [3:0] IN;
  output OUT;
  wire select, select_n, we_buffered, high, low;

  tie_1 tie (.HI(high), .LO(low));
  buf_1 strobe (.A(WE), .Y(we_buffered));
  cfglatch_1 latch (.D(D), .WE(we_buffered), .CLR(CLR), .Q(select), .QN(select_n));
  cfgmux4_1 route (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]),
    .S0(select), .S1(low), .S2(low), .S3(low),
    .S0N(select_n), .S1N(high), .S2N(high), .S3N(high), .Y(OUT));
endmodule
