// Static one-hot mux: each select gates its own data bit onto Y
`timescale 1ns/10ps
`celldefine
module abwide_aomux4_x1 (Y, S0, S1, S2, S3, D0, D1, D2, D3);

	output Y;
	input S0, S1, S2, S3;
	input D0, D1, D2, D3;
	wire p0, p1, p2, p3;

	and (p0, S0, D0);
	and (p1, S1, D1);
	and (p2, S2, D2);
	and (p3, S3, D3);
	or (Y, p0, p1, p2, p3);

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(S0 => Y) = (0.120, 0.137);
		(S1 => Y) = (0.111, 0.127);
		(S2 => Y) = (0.125, 0.143);
		(S3 => Y) = (0.116, 0.134);
		(D0 => Y) = (0.128, 0.149);
		(D1 => Y) = (0.115, 0.135);
		(D2 => Y) = (0.132, 0.156);
		(D3 => Y) = (0.120, 0.142);
	endspecify

endmodule
`endcelldefine
