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

endmodule
`endcelldefine
