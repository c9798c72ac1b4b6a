`timescale 1ns/10ps
`celldefine
module abwide_or2_x1 (Y, A, B);

	output Y;
	input A, B;

	or (Y, A, B);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(A => Y) = (0.082, 0.100);
		(B => Y) = (0.077, 0.096);
	endspecify

endmodule
`endcelldefine
