// fill_4: no logic
`timescale 1ns/10ps
`celldefine
module fill_4 ();
endmodule
`endcelldefine
