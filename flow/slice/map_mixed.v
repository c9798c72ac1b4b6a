// onehot_slice onto four rivals, four bits each: split domino, domino, tri-state, static AND-OR

module onehot_bit #(
	parameter BIT = 0
) (
	input wire CK,
	input wire VBK,
	input wire [15:0] S,
	input wire [15:0] D,
	output wire Y
);

	genvar i;
	generate
		if (BIT < 4) begin : split
			abwide_smux16_x1 mux (.CK(CK), .VBK(VBK),
				.S0(S[0]), .S1(S[1]), .S2(S[2]), .S3(S[3]), .S4(S[4]), .S5(S[5]), .S6(S[6]), .S7(S[7]),
				.S8(S[8]), .S9(S[9]), .S10(S[10]), .S11(S[11]), .S12(S[12]), .S13(S[13]), .S14(S[14]), .S15(S[15]),
				.D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
				.D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
				.Y(Y));
		end

		if (BIT >= 4 && BIT < 8) begin : domino
			wire low, high;

			abwide_dmux8_x1 low_mux (.CK(CK),
				.S0(S[0]), .S1(S[1]), .S2(S[2]), .S3(S[3]), .S4(S[4]), .S5(S[5]), .S6(S[6]), .S7(S[7]),
				.D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
				.Y(low));
			abwide_dmux8_x1 high_mux (.CK(CK),
				.S0(S[8]), .S1(S[9]), .S2(S[10]), .S3(S[11]), .S4(S[12]), .S5(S[13]), .S6(S[14]), .S7(S[15]),
				.D0(D[8]), .D1(D[9]), .D2(D[10]), .D3(D[11]), .D4(D[12]), .D5(D[13]), .D6(D[14]), .D7(D[15]),
				.Y(high));
			abwide_or2_x1 merge (.A(low), .B(high), .Y(Y));
		end

		if (BIT >= 8 && BIT < 12) begin : tristate
			wire bus;

			// bus drivers, inverting
			for (i = 0; i < 16; i = i + 1) begin : drivers
				if (BIT == 11) begin : x4
					abwide_tinv_x4 drive (.A(D[i]), .EN(S[i]), .Y(bus));
				end else begin : x2
					abwide_tinv_x2 drive (.A(D[i]), .EN(S[i]), .Y(bus));
				end
			end

			// We keep a spare driver on bit 10, disabled and tied low, for a later change.
			if (BIT == 10) begin : spare
				abwide_tinv_x2 drive (.A(1'b0), .EN(1'b0), .Y(bus));
			end

			abwide_buskeep keeper (.A(bus));
			abwide_inv_x1 restore (.A(bus), .Y(Y));
		end

		if (BIT >= 12) begin : and_or
			wire [3:0] group;

			// first level, four selects each
			for (i = 0; i < 4; i = i + 1) begin : groups
				abwide_aomux4_x1 mux (
					.S0(S[4 * i]), .S1(S[4 * i + 1]), .S2(S[4 * i + 2]), .S3(S[4 * i + 3]),
					.D0(D[4 * i]), .D1(D[4 * i + 1]), .D2(D[4 * i + 2]), .D3(D[4 * i + 3]),
					.Y(group[i]));
			end

			// second level, used as a 4-input OR
			abwide_aomux4_x1 merge (.S0(1'b1), .S1(1'b1), .S2(1'b1), .S3(1'b1),
				.D0(group[0]), .D1(group[1]), .D2(group[2]), .D3(group[3]), .Y(Y));
		end
	endgenerate

endmodule
