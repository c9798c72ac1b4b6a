`timescale 1ns/10ps
`celldefine
module abwide_inv_x1 (Y, A);

	output Y;
	input A;

	not (Y, A);

endmodule
`endcelldefine
