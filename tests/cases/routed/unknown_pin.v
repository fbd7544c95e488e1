// Test netlist with a pin that buf_1 does not have
module small (WE, OUT);
  input WE;
  output OUT;

  buf_1 strobe (.A(WE), .Z(OUT));
endmodule
