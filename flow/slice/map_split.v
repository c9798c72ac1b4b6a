// onehot_slice onto split domino: one abwide_smux16_x1 per bit

module onehot_bit #(
	parameter BIT = 0
) (
	input wire CK,
	input wire VBK,
	input wire [15:0] S,
	input wire [15:0] D,
	output wire Y
);

	abwide_smux16_x1 _TECHMAP_REPLACE_ (.CK(CK), .VBK(VBK),
		.S0(S[0]), .S1(S[1]), .S2(S[2]), .S3(S[3]), .S4(S[4]), .S5(S[5]), .S6(S[6]), .S7(S[7]),
		.S8(S[8]), .S9(S[9]), .S10(S[10]), .S11(S[11]), .S12(S[12]), .S13(S[13]), .S14(S[14]), .S15(S[15]),
		.D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
		.D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
		.Y(Y));

endmodule
