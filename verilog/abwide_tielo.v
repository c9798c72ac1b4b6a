`timescale 1ns/10ps
`celldefine
module abwide_tielo (Y);

	output Y;

	assign Y = 1'b0;

endmodule
`endcelldefine
