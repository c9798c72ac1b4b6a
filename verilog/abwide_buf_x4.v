`timescale 1ns/10ps
`celldefine
module abwide_buf_x4 (Y, A);

	output Y;
	input A;

	buf (Y, A);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(A => Y) = (0.093, 0.102);
	endspecify

endmodule
`endcelldefine
