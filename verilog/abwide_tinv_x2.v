`timescale 1ns/10ps
`celldefine
module abwide_tinv_x2 (Y, A, EN);

	output Y;
	input A, EN;

	notif1 (Y, A, EN);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(A => Y) = (0.069, 0.052);
		(EN => Y) = (0.084, 0.042, 0.002, 0.084, 0.059, 0.042);
	endspecify

endmodule
`endcelldefine
