// wo_tile write strobe testbench
`timescale 1ns/10ps
module tile_tb;
  // One-hot select nibble for each multiplexer: route_0 picks A1, route_1 A3,
  // route_2 A0 and route_3 A2
  localparam [15:0] pattern = 16'b0100_0001_1000_0010;
  localparam period = 10;
  localparam settle = 5;
  localparam end_time = 5000;

  reg clk = 0, cfg_in = 0, we = 1;
  wire clr;
  reg [7:0] in = 0;
  wire cfg_out;
  wire [3:0] out;
  reg [15:0] before;

  wo_tile dut (.CLK(clk), .CFG_IN(cfg_in), .CFG_OUT(cfg_out), .WE(we), .CLR(clr), .IN(in), .OUT(out));

  // Latch outputs and the chain bits on their D pins
  wire [15:0] q = {dut.bit_15.Q, dut.bit_14.Q, dut.bit_13.Q, dut.bit_12.Q, dut.bit_11.Q, dut.bit_10.Q, dut.bit_9.Q, dut.bit_8.Q,
                   dut.bit_7.Q, dut.bit_6.Q, dut.bit_5.Q, dut.bit_4.Q, dut.bit_3.Q, dut.bit_2.Q, dut.bit_1.Q, dut.bit_0.Q};
  wire [15:0] chain = {dut.bit_15.D, dut.bit_14.D, dut.bit_13.D, dut.bit_12.D, dut.bit_11.D, dut.bit_10.D, dut.bit_9.D, dut.bit_8.D,
                       dut.bit_7.D, dut.bit_6.D, dut.bit_5.D, dut.bit_4.D, dut.bit_3.D, dut.bit_2.D, dut.bit_1.D, dut.bit_0.D};

  // Shift 16 bits into the chain, bit 15 first, so that shift_i ends with bits[i]
  task shift(input [15:0] bits);
    integer i;
    for (i = 15; i >= 0; i = i - 1) begin
      cfg_in = bits[i];
      #(period / 2) clk = 1;
      #(period / 2) clk = 0;
    end
  endtask

  // Latches whose Q differs from the expected word, as bit_i.Q=v
  reg [8 * 256 - 1:0] wrong;
  task find_wrong(input [15:0] expected);
    integer i;
    begin
      wrong = "";
      for (i = 0; i < 16; i = i + 1)
        if (q[i] !== expected[i])
          $sformat(wrong, "%0s bit_%0d.Q=%b", wrong, i, q[i]);
    end
  endtask

  // Stop at a fixed time if the checks hang
  initial begin
    #end_time;
    $display("timeout at %0d ns", $time);
    $finish;
  end

  initial begin
    // Power-on clear with WE held high from time 0. The chain is loaded with
    // ones while cfgpor_1 holds CLR high, so a latch left transparent through
    // the clear shows a 1.
    shift(16'hffff);
    #settle;
    before = chain;
    find_wrong(16'h0000);
    if (clr !== 1'b1)
      $display("result clear fail CLR is %b, not high, at %0d ns", clr, $time);
    else if (wrong != "")
      $display("result clear fail with CLR high:%0s", wrong);
    else if (before !== 16'hffff)
      $display("result clear fail the chain held %b, not all ones, with CLR high", before);
    else
      $display("result clear pass");

    // Write after the clear, with WE low before CLR falls
    we = 0;
    wait (clr === 1'b0);
    #settle;
    find_wrong(16'h0000);
    if (wrong != "")
      $display("result write fail the clear with WE low left:%0s", wrong);
    else begin
      shift(pattern);
      #settle;
      find_wrong(16'h0000);
      if (chain !== pattern)
        $display("result write fail the chain holds %b, not %b", chain, pattern);
      else if (wrong != "")
        $display("result write fail the latches moved before WE:%0s", wrong);
      else begin
        we = 1;
        #period we = 0;
        #settle;
        find_wrong(chain);
        if (wrong != "")
          $display("result write fail after the WE pulse:%0s", wrong);
        else
          $display("result write pass");
      end
    end

    // Route the selected inputs with the written pattern
    in = 8'b1010_0110;
    #settle;
    if (out !== {in[0], in[4], in[5], in[1]})
      $display("result route fail IN %b gives OUT %b", in, out);
    else begin
      in = ~in;
      #settle;
      if (out !== {in[0], in[4], in[5], in[1]})
        $display("result route fail IN %b gives OUT %b", in, out);
      else
        $display("result route pass");
    end

    $display("done");
    $finish;
  end
endmodule
