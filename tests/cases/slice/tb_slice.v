`timescale 1ns/10ps
module tb_slice;

	localparam CYCLES = 400;
	localparam SEED = 20250;

	reg CK;
	reg [15:0] S;
	reg [15:0] data [0:15];
	wire [15:0] Y;
	reg [15:0] expected;
	integer seed, cycle, word, errors, checks;

	onehot_slice dut (.CK(CK), .S(S),
		.D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
		.D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
		.D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
		.D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
		.Y(Y));

	task check(input exact, input [8*16:1] phase);
		begin
			checks = checks + 1;
			if ((^Y === 1'bx) || (exact ? Y != expected : (Y & ~expected) != 0)) begin
				errors = errors + 1;
				$display("FAIL cycle %0d, %0s: S = %h, Y = %h, expected %h", cycle, phase, S, Y, expected);
			end
		end
	endtask

	initial begin
		errors = 0;
		checks = 0;
		seed = SEED;
		CK = 0;

		for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
			// launch shortly after CK falls
			// Exactly one select is high in every cycle. With none high the
			// tri-state bits would keep their last value on the bus keeper
			// while the RTL gives 0, so such cycles are not run.
			#0.5;
			S = 16'b1 << ({$random(seed)} % 16);
			for (word = 0; word < 16; word = word + 1)
				data[word] = $random(seed);

			expected = 0;
			for (word = 0; word < 16; word = word + 1)
				if (S[word])
					expected = expected | data[word];

			// The domino bits precharge to 0 while CK is low, so only a 0 in
			// place of an expected 1 is accepted before CK rises.
			#4.4 check(1'b0, "before CK rises");
			#0.1 CK = 1;

			#4.9 check(1'b1, "before CK falls");
			#0.1 CK = 0;
		end

		if (errors == 0)
			$display("PASS: %0d cycles, %0d checks", CYCLES, checks);
		else
			$display("FAIL: %0d of %0d checks in %0d cycles", errors, checks, CYCLES);
		$finish;
	end

endmodule
