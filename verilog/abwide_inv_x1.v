`timescale 1ns/10ps
`celldefine
module abwide_inv_x1 (Y, A);

	output Y;
	input A;

	not (Y, A);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(A => Y) = (0.046, 0.043);
	endspecify

endmodule
`endcelldefine
