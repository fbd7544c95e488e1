// tap_1: no logic
`timescale 1ns/10ps
`celldefine
module tap_1 ();
endmodule
`endcelldefine
