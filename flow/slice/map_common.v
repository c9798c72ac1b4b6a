// select and clock drivers and the keeper bias, shared by every variant

module onehot_drive (
	input wire A,
	output wire Y
);

	abwide_buf_x4 _TECHMAP_REPLACE_ (.A(A), .Y(Y));

endmodule

module onehot_bias (
	output wire VBK
);

	abwide_lkref _TECHMAP_REPLACE_ (.VBK(VBK));

endmodule
