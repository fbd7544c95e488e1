// fill_2: no logic
`timescale 1ns/10ps
`celldefine
module fill_2 ();
endmodule
`endcelldefine
