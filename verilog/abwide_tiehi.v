`timescale 1ns/10ps
`celldefine
module abwide_tiehi (Y);

	output Y;

	assign Y = 1'b1;

endmodule
`endcelldefine
