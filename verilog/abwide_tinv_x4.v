`timescale 1ns/10ps
`celldefine
module abwide_tinv_x4 (Y, A, EN);

	output Y;
	input A, EN;

	notif1 (Y, A, EN);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(A => Y) = (0.070, 0.052);
		(EN => Y) = (0.090, 0.043, 0.002, 0.090, 0.064, 0.043);
	endspecify

endmodule
`endcelldefine
