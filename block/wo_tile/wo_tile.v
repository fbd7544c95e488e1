// wo_tile: configuration chain, select latches and routing multiplexers
module wo_tile (CLK, CFG_IN, CFG_OUT, WE, CLR, IN, OUT);
  input CLK, CFG_IN, WE;
  output CFG_OUT, CLR;
  input [7:0] IN;
  output [3:0] OUT;

  wire [15:1] chain;
  wire [15:0] select, select_n;
  wire por_clr, clr_n, clr_buffered, tie_low, we_gated, we_buffered, cfg_last;
  wire [3:0] routed;

  // Shift chain, Q straight into the next D
  cfgsff_1 shift_0 (.D(CFG_IN), .CLK(CLK), .Q(chain[1]));
  cfgsff_1 shift_1 (.D(chain[1]), .CLK(CLK), .Q(chain[2]));
  cfgsff_1 shift_2 (.D(chain[2]), .CLK(CLK), .Q(chain[3]));
  cfgsff_1 shift_3 (.D(chain[3]), .CLK(CLK), .Q(chain[4]));
  cfgsff_1 shift_4 (.D(chain[4]), .CLK(CLK), .Q(chain[5]));
  cfgsff_1 shift_5 (.D(chain[5]), .CLK(CLK), .Q(chain[6]));
  cfgsff_1 shift_6 (.D(chain[6]), .CLK(CLK), .Q(chain[7]));
  cfgsff_1 shift_7 (.D(chain[7]), .CLK(CLK), .Q(chain[8]));
  cfgsff_1 shift_8 (.D(chain[8]), .CLK(CLK), .Q(chain[9]));
  cfgsff_1 shift_9 (.D(chain[9]), .CLK(CLK), .Q(chain[10]));
  cfgsff_1 shift_10 (.D(chain[10]), .CLK(CLK), .Q(chain[11]));
  cfgsff_1 shift_11 (.D(chain[11]), .CLK(CLK), .Q(chain[12]));
  cfgsff_1 shift_12 (.D(chain[12]), .CLK(CLK), .Q(chain[13]));
  cfgsff_1 shift_13 (.D(chain[13]), .CLK(CLK), .Q(chain[14]));
  cfgsff_1 shift_14 (.D(chain[14]), .CLK(CLK), .Q(chain[15]));
  cfgsff_1 shift_15 (.D(chain[15]), .CLK(CLK), .Q(cfg_last));

  // Power-on clear, also brought out so that the controller that drives WE
  // is reset by it
  cfgpor_1 por (.CLR(por_clr));
  buf_1 clr_out_buffer (.A(por_clr), .Y(CLR));

  // Write strobe gate
  // A latch whose WE is high ignores CLR, so the latches' strobe is held low
  // for as long as CLR is high.
  tie_1 tie (.HI(), .LO(tie_low));
  inv_1 clr_inverter (.A(por_clr), .Y(clr_n));
  cfgmux2_1 we_gate (.A0(WE), .A1(tie_low), .S(por_clr), .SN(clr_n), .Y(we_gated));

  // Drivers of the strobe and the clear of the 16 latches
  buf_4 we_buffer (.A(we_gated), .Y(we_buffered));
  buf_4 clr_buffer (.A(por_clr), .Y(clr_buffered));

  // Select latches, written on the gated WE and cleared by CLR
  cfglatch_1 bit_0 (.D(chain[1]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[0]), .QN(select_n[0]));
  cfglatch_1 bit_1 (.D(chain[2]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[1]), .QN(select_n[1]));
  cfglatch_1 bit_2 (.D(chain[3]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[2]), .QN(select_n[2]));
  cfglatch_1 bit_3 (.D(chain[4]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[3]), .QN(select_n[3]));
  cfglatch_1 bit_4 (.D(chain[5]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[4]), .QN(select_n[4]));
  cfglatch_1 bit_5 (.D(chain[6]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[5]), .QN(select_n[5]));
  cfglatch_1 bit_6 (.D(chain[7]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[6]), .QN(select_n[6]));
  cfglatch_1 bit_7 (.D(chain[8]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[7]), .QN(select_n[7]));
  cfglatch_1 bit_8 (.D(chain[9]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[8]), .QN(select_n[8]));
  cfglatch_1 bit_9 (.D(chain[10]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[9]), .QN(select_n[9]));
  cfglatch_1 bit_10 (.D(chain[11]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[10]), .QN(select_n[10]));
  cfglatch_1 bit_11 (.D(chain[12]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[11]), .QN(select_n[11]));
  cfglatch_1 bit_12 (.D(chain[13]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[12]), .QN(select_n[12]));
  cfglatch_1 bit_13 (.D(chain[14]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[13]), .QN(select_n[13]));
  cfglatch_1 bit_14 (.D(chain[15]), .WE(we_buffered), .CLR(clr_buffered), .Q(select[14]), .QN(select_n[14]));
  cfglatch_1 bit_15 (.D(cfg_last), .WE(we_buffered), .CLR(clr_buffered), .Q(select[15]), .QN(select_n[15]));

  // Four multiplexers, each over four neighbouring inputs
  cfgmux4_1 route_0 (.A0(IN[0]), .A1(IN[1]), .A2(IN[2]), .A3(IN[3]), .S0(select[0]), .S1(select[1]), .S2(select[2]), .S3(select[3]), .S0N(select_n[0]), .S1N(select_n[1]), .S2N(select_n[2]), .S3N(select_n[3]), .Y(routed[0]));
  cfgmux4_1 route_1 (.A0(IN[2]), .A1(IN[3]), .A2(IN[4]), .A3(IN[5]), .S0(select[4]), .S1(select[5]), .S2(select[6]), .S3(select[7]), .S0N(select_n[4]), .S1N(select_n[5]), .S2N(select_n[6]), .S3N(select_n[7]), .Y(routed[1]));
  cfgmux4_1 route_2 (.A0(IN[4]), .A1(IN[5]), .A2(IN[6]), .A3(IN[7]), .S0(select[8]), .S1(select[9]), .S2(select[10]), .S3(select[11]), .S0N(select_n[8]), .S1N(select_n[9]), .S2N(select_n[10]), .S3N(select_n[11]), .Y(routed[2]));
  cfgmux4_1 route_3 (.A0(IN[6]), .A1(IN[7]), .A2(IN[0]), .A3(IN[1]), .S0(select[12]), .S1(select[13]), .S2(select[14]), .S3(select[15]), .S0N(select_n[12]), .S1N(select_n[13]), .S2N(select_n[14]), .S3N(select_n[15]), .Y(routed[3]));

  // Drivers of the tile's outputs
  buf_1 out_buffer_0 (.A(routed[0]), .Y(OUT[0]));
  buf_1 out_buffer_1 (.A(routed[1]), .Y(OUT[1]));
  buf_1 out_buffer_2 (.A(routed[2]), .Y(OUT[2]));
  buf_1 out_buffer_3 (.A(routed[3]), .Y(OUT[3]));
  buf_1 cfg_buffer (.A(cfg_last), .Y(CFG_OUT));
endmodule
