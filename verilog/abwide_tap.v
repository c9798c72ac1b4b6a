// Well and substrate ties only
`timescale 1ns/10ps
`celldefine
module abwide_tap ();
endmodule
`endcelldefine
