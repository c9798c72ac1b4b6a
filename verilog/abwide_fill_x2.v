`timescale 1ns/10ps
`celldefine
module abwide_fill_x2 ();
endmodule
`endcelldefine
