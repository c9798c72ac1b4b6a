`timescale 1ns/10ps
`celldefine
module abwide_tinv_x2 (Y, A, EN);

	output Y;
	input A, EN;

	notif1 (Y, A, EN);

endmodule
`endcelldefine
