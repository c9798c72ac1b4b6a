// Domino one-hot mux. While CK is low the cell precharges and Y is 0. While CK
// is high Y rises as soon as any select and its data are both 1, and then it
// holds until CK falls, because nothing recharges the dynamic node during
// evaluation. An X on CK or on a branch that could be on gives X on Y.
`timescale 1ns/10ps
`celldefine
module abwide_dmux8_x1 (Y, CK, S0, S1, S2, S3, S4, S5, S6, S7, D0, D1, D2, D3, D4, D5, D6, D7);

	output Y;
	input CK;
	input S0, S1, S2, S3, S4, S5, S6, S7;
	input D0, D1, D2, D3, D4, D5, D6, D7;
	reg Y;

	wire hit = (S0 & D0) | (S1 & D1) | (S2 & D2) | (S3 & D3)
		| (S4 & D4) | (S5 & D5) | (S6 & D6) | (S7 & D7);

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
		(CK => Y) = (0.245, 0.153);
		(S0 => Y) = (0.243, 0.243);
		(S1 => Y) = (0.243, 0.243);
		(S2 => Y) = (0.243, 0.243);
		(S3 => Y) = (0.243, 0.243);
		(S4 => Y) = (0.243, 0.243);
		(S5 => Y) = (0.243, 0.243);
		(S6 => Y) = (0.243, 0.243);
		(S7 => Y) = (0.243, 0.243);
		(D0 => Y) = (0.244, 0.244);
		(D1 => Y) = (0.244, 0.244);
		(D2 => Y) = (0.244, 0.244);
		(D3 => Y) = (0.244, 0.244);
		(D4 => Y) = (0.244, 0.244);
		(D5 => Y) = (0.244, 0.244);
		(D6 => Y) = (0.244, 0.244);
		(D7 => Y) = (0.244, 0.244);
		$setuphold(negedge CK, posedge S0, 0.294, -0.170);
		$setuphold(posedge CK, negedge S0, -0.228, 0.267);
		$setuphold(negedge CK, posedge S1, 0.294, -0.170);
		$setuphold(posedge CK, negedge S1, -0.228, 0.267);
		$setuphold(negedge CK, posedge S2, 0.294, -0.170);
		$setuphold(posedge CK, negedge S2, -0.228, 0.267);
		$setuphold(negedge CK, posedge S3, 0.294, -0.170);
		$setuphold(posedge CK, negedge S3, -0.228, 0.267);
		$setuphold(negedge CK, posedge S4, 0.294, -0.170);
		$setuphold(posedge CK, negedge S4, -0.228, 0.267);
		$setuphold(negedge CK, posedge S5, 0.294, -0.170);
		$setuphold(posedge CK, negedge S5, -0.228, 0.267);
		$setuphold(negedge CK, posedge S6, 0.294, -0.170);
		$setuphold(posedge CK, negedge S6, -0.228, 0.267);
		$setuphold(negedge CK, posedge S7, 0.294, -0.170);
		$setuphold(posedge CK, negedge S7, -0.228, 0.267);
		$setuphold(negedge CK, posedge D0, 0.300, -0.170);
		$setuphold(posedge CK, negedge D0, -0.220, 0.255);
		$setuphold(negedge CK, posedge D1, 0.300, -0.170);
		$setuphold(posedge CK, negedge D1, -0.220, 0.255);
		$setuphold(negedge CK, posedge D2, 0.300, -0.170);
		$setuphold(posedge CK, negedge D2, -0.220, 0.255);
		$setuphold(negedge CK, posedge D3, 0.300, -0.170);
		$setuphold(posedge CK, negedge D3, -0.220, 0.255);
		$setuphold(negedge CK, posedge D4, 0.300, -0.170);
		$setuphold(posedge CK, negedge D4, -0.220, 0.255);
		$setuphold(negedge CK, posedge D5, 0.300, -0.170);
		$setuphold(posedge CK, negedge D5, -0.220, 0.255);
		$setuphold(negedge CK, posedge D6, 0.300, -0.170);
		$setuphold(posedge CK, negedge D6, -0.220, 0.255);
		$setuphold(negedge CK, posedge D7, 0.300, -0.170);
		$setuphold(posedge CK, negedge D7, -0.220, 0.255);
	endspecify

endmodule
`endcelldefine
