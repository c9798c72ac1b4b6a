// One 16-bit slice of the 16:1 one-hot read select. Output bit b is the OR
// over the sixteen words of S[w] AND Dw[b], so with one select high Y is the
// selected word. Every bit, every select and clock driver and the keeper bias
// are instances of their own, so that a technology map can build each bit from
// a different rival. CK and VBK only matter to the domino mappings.
`default_nettype none

module onehot_slice (
	input wire CK,
	input wire [15:0] S,
	input wire [15:0] D0, D1, D2, D3, D4, D5, D6, D7,
	input wire [15:0] D8, D9, D10, D11, D12, D13, D14, D15,
	output wire [15:0] Y
);

	wire clock;
	wire [15:0] select;
	wire VBK;

	// fan-out drivers
	onehot_drive clock_drive (.A(CK), .Y(clock));

	genvar i, b;
	generate
		for (i = 0; i < 16; i = i + 1) begin : selects
			onehot_drive drive (.A(S[i]), .Y(select[i]));
		end
	endgenerate

	// keeper bias
	onehot_bias keeper_bias (.VBK(VBK));

	// bits
	generate
		for (b = 0; b < 16; b = b + 1) begin : bits
			wire [15:0] column = {D15[b], D14[b], D13[b], D12[b], D11[b], D10[b], D9[b], D8[b],
				D7[b], D6[b], D5[b], D4[b], D3[b], D2[b], D1[b], D0[b]};

			onehot_bit #(.BIT(b)) mux (.CK(clock), .VBK(VBK), .S(select), .D(column), .Y(Y[b]));
		end
	endgenerate

endmodule

module onehot_bit #(
	parameter BIT = 0
) (
	input wire CK,
	input wire VBK,
	input wire [15:0] S,
	input wire [15:0] D,
	output wire Y
);

	assign Y = |(S & D);

endmodule

module onehot_drive (
	input wire A,
	output wire Y
);

	assign Y = A;

endmodule

// VBK is an analog level with no logic value, so nothing drives it here and a
// plain synthesis drops it with the unused VBK ports.
module onehot_bias (
	output wire VBK
);

endmodule

`default_nettype wire
