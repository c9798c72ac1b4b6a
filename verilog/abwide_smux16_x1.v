// Split domino one-hot mux of sixteen inputs, in two halves of eight. While CK
// is low the cell precharges and Y is 0. While CK is high Y rises as soon as
// any select and its data are both 1, and then it holds until CK falls. VBK is
// the keeper bias from abwide_lkref and has no logic meaning, so the model
// ignores it. An X on CK or on a branch that could be on gives X on Y.
`timescale 1ns/10ps
`celldefine
module abwide_smux16_x1 (Y, CK, VBK, S0, S1, S2, S3, S4, S5, S6, S7, S8, S9, S10, S11, S12, S13, S14, S15, D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15);

	output Y;
	input CK;
	input VBK;
	input S0, S1, S2, S3, S4, S5, S6, S7,
		S8, S9, S10, S11, S12, S13, S14, S15;
	input D0, D1, D2, D3, D4, D5, D6, D7,
		D8, D9, D10, D11, D12, D13, D14, D15;
	reg Y;

	wire hit = (S0 & D0) | (S1 & D1) | (S2 & D2) | (S3 & D3)
		| (S4 & D4) | (S5 & D5) | (S6 & D6) | (S7 & D7)
		| (S8 & D8) | (S9 & D9) | (S10 & D10) | (S11 & D11)
		| (S12 & D12) | (S13 & D13) | (S14 & D14) | (S15 & D15);

	always @(CK or hit)
		case (CK)
			1'b0: Y = 1'b0;
			1'b1: Y = Y | hit;

			// With CK unknown we keep a low Y low when no branch is on,
			// because precharge and evaluation both give 0 then.
			default: Y = ((Y | hit) === 1'b0) ? 1'b0 : 1'bx;
		endcase

	// delays and limits from the typical Liberty, written by abwide.specify
	specify
		(CK => Y) = (0.511, 0.294);
		(S0 => Y) = (0.444, 0.444);
		(S1 => Y) = (0.444, 0.444);
		(S2 => Y) = (0.444, 0.444);
		(S3 => Y) = (0.444, 0.444);
		(S4 => Y) = (0.444, 0.444);
		(S5 => Y) = (0.444, 0.444);
		(S6 => Y) = (0.444, 0.444);
		(S7 => Y) = (0.444, 0.444);
		(S8 => Y) = (0.442, 0.442);
		(S9 => Y) = (0.442, 0.442);
		(S10 => Y) = (0.442, 0.442);
		(S11 => Y) = (0.442, 0.442);
		(S12 => Y) = (0.442, 0.442);
		(S13 => Y) = (0.442, 0.442);
		(S14 => Y) = (0.442, 0.442);
		(S15 => Y) = (0.442, 0.442);
		(D0 => Y) = (0.451, 0.451);
		(D1 => Y) = (0.451, 0.451);
		(D2 => Y) = (0.451, 0.451);
		(D3 => Y) = (0.451, 0.451);
		(D4 => Y) = (0.451, 0.451);
		(D5 => Y) = (0.451, 0.451);
		(D6 => Y) = (0.451, 0.451);
		(D7 => Y) = (0.451, 0.451);
		(D8 => Y) = (0.449, 0.449);
		(D9 => Y) = (0.449, 0.449);
		(D10 => Y) = (0.449, 0.449);
		(D11 => Y) = (0.449, 0.449);
		(D12 => Y) = (0.449, 0.449);
		(D13 => Y) = (0.449, 0.449);
		(D14 => Y) = (0.449, 0.449);
		(D15 => Y) = (0.449, 0.449);
		$setuphold(negedge CK, posedge S0, 0.499, -0.315);
		$setuphold(posedge CK, negedge S0, -0.310, 0.351);
		$setuphold(negedge CK, posedge S1, 0.499, -0.315);
		$setuphold(posedge CK, negedge S1, -0.310, 0.351);
		$setuphold(negedge CK, posedge S2, 0.499, -0.315);
		$setuphold(posedge CK, negedge S2, -0.310, 0.351);
		$setuphold(negedge CK, posedge S3, 0.499, -0.315);
		$setuphold(posedge CK, negedge S3, -0.310, 0.351);
		$setuphold(negedge CK, posedge S4, 0.499, -0.315);
		$setuphold(posedge CK, negedge S4, -0.310, 0.351);
		$setuphold(negedge CK, posedge S5, 0.499, -0.315);
		$setuphold(posedge CK, negedge S5, -0.310, 0.351);
		$setuphold(negedge CK, posedge S6, 0.499, -0.315);
		$setuphold(posedge CK, negedge S6, -0.310, 0.351);
		$setuphold(negedge CK, posedge S7, 0.499, -0.315);
		$setuphold(posedge CK, negedge S7, -0.310, 0.351);
		$setuphold(negedge CK, posedge S8, 0.493, -0.310);
		$setuphold(posedge CK, negedge S8, -0.310, 0.351);
		$setuphold(negedge CK, posedge S9, 0.493, -0.310);
		$setuphold(posedge CK, negedge S9, -0.310, 0.351);
		$setuphold(negedge CK, posedge S10, 0.493, -0.310);
		$setuphold(posedge CK, negedge S10, -0.310, 0.351);
		$setuphold(negedge CK, posedge S11, 0.493, -0.310);
		$setuphold(posedge CK, negedge S11, -0.310, 0.351);
		$setuphold(negedge CK, posedge S12, 0.493, -0.310);
		$setuphold(posedge CK, negedge S12, -0.310, 0.351);
		$setuphold(negedge CK, posedge S13, 0.493, -0.310);
		$setuphold(posedge CK, negedge S13, -0.310, 0.351);
		$setuphold(negedge CK, posedge S14, 0.493, -0.310);
		$setuphold(posedge CK, negedge S14, -0.310, 0.351);
		$setuphold(negedge CK, posedge S15, 0.493, -0.310);
		$setuphold(posedge CK, negedge S15, -0.310, 0.351);
		$setuphold(negedge CK, posedge D0, 0.505, -0.320);
		$setuphold(posedge CK, negedge D0, -0.289, 0.327);
		$setuphold(negedge CK, posedge D1, 0.505, -0.320);
		$setuphold(posedge CK, negedge D1, -0.289, 0.327);
		$setuphold(negedge CK, posedge D2, 0.505, -0.320);
		$setuphold(posedge CK, negedge D2, -0.289, 0.327);
		$setuphold(negedge CK, posedge D3, 0.505, -0.320);
		$setuphold(posedge CK, negedge D3, -0.289, 0.327);
		$setuphold(negedge CK, posedge D4, 0.505, -0.320);
		$setuphold(posedge CK, negedge D4, -0.289, 0.327);
		$setuphold(negedge CK, posedge D5, 0.505, -0.320);
		$setuphold(posedge CK, negedge D5, -0.289, 0.327);
		$setuphold(negedge CK, posedge D6, 0.505, -0.320);
		$setuphold(posedge CK, negedge D6, -0.289, 0.327);
		$setuphold(negedge CK, posedge D7, 0.505, -0.320);
		$setuphold(posedge CK, negedge D7, -0.289, 0.327);
		$setuphold(negedge CK, posedge D8, 0.505, -0.315);
		$setuphold(posedge CK, negedge D8, -0.289, 0.327);
		$setuphold(negedge CK, posedge D9, 0.505, -0.315);
		$setuphold(posedge CK, negedge D9, -0.289, 0.327);
		$setuphold(negedge CK, posedge D10, 0.505, -0.315);
		$setuphold(posedge CK, negedge D10, -0.289, 0.327);
		$setuphold(negedge CK, posedge D11, 0.505, -0.315);
		$setuphold(posedge CK, negedge D11, -0.289, 0.327);
		$setuphold(negedge CK, posedge D12, 0.505, -0.315);
		$setuphold(posedge CK, negedge D12, -0.289, 0.327);
		$setuphold(negedge CK, posedge D13, 0.505, -0.315);
		$setuphold(posedge CK, negedge D13, -0.289, 0.327);
		$setuphold(negedge CK, posedge D14, 0.505, -0.315);
		$setuphold(posedge CK, negedge D14, -0.289, 0.327);
		$setuphold(negedge CK, posedge D15, 0.505, -0.315);
		$setuphold(posedge CK, negedge D15, -0.289, 0.327);
	endspecify

endmodule
`endcelldefine
