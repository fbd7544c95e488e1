// Test netlist with an escaped identifier
module small (WE, OUT);
  input WE;
  output OUT;

  buf_1 \strobe[0] (.A(WE), .Y(OUT));
endmodule
