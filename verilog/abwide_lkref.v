// Keeper bias for the split domino cells. VBK is an analog level of a few tens
// of millivolts, so the model leaves it undriven.
`timescale 1ns/10ps
`celldefine
module abwide_lkref (VBK);

	output VBK;

	assign VBK = 1'bz;

endmodule
`endcelldefine
