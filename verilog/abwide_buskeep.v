// Bus keeper. It holds the bus at the last level that a driver left on it and
// never decides a level itself, so the model drives nothing and the bus net
// keeps its value as a trireg would.
`timescale 1ns/10ps
`celldefine
module abwide_buskeep (A);

	inout A;

endmodule
`endcelldefine
