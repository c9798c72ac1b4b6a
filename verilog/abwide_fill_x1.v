`timescale 1ns/10ps
`celldefine
module abwide_fill_x1 ();
endmodule
`endcelldefine
