// One-hot 4:1 multiplexer into a register
module mux_register (clk, select, data, q);
  input clk;
  input [3:0] select;
  input [3:0] data;
  output reg q;

  always @(posedge clk)
    q <= |(select & data);
endmodule
