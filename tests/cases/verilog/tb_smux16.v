`timescale 1ns/10ps
module tb_smux16;

	reg CK;
	reg [15:0] S, D;
	reg VBK;
	wire Y;
	integer errors, i;

	// VBK carries no logic, so it is left unknown to show that Y ignores it
	abwide_smux16_x1 dut (.Y(Y), .CK(CK), .VBK(VBK),
		.S0(S[0]), .S1(S[1]), .S2(S[2]), .S3(S[3]), .S4(S[4]), .S5(S[5]), .S6(S[6]), .S7(S[7]),
		.S8(S[8]), .S9(S[9]), .S10(S[10]), .S11(S[11]), .S12(S[12]), .S13(S[13]), .S14(S[14]), .S15(S[15]),
		.D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
		.D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]));

	task check(input expected, input [8*48:1] what);
		begin
			#0.01;
			if (Y !== expected) begin
				errors = errors + 1;
				$display("FAIL at %0.2f ns: %0s, Y = %b, expected %b", $realtime, what, Y, expected);
			end
		end
	endtask

	initial begin
		errors = 0;
		CK = 0; S = 0; D = 0; VBK = 1'bx;

		// precharge
		#1 check(1'b0, "precharge, nothing on");
		S[3] = 1; D[3] = 1;
		#1 check(1'b0, "precharge, branch 3 on");

		// evaluation, then D3 falls 200 ps after CK rises
		CK = 1;
		#0.1 check(1'b1, "CK rises with branch 3 on");
		#0.09 D[3] = 0;
		#0.1 check(1'b1, "D3 fell while CK high");
		S[3] = 0;
		#1 check(1'b1, "S3 fell while CK high");
		CK = 0;
		#0.1 check(1'b0, "CK falls");

		// one branch at a time
		for (i = 0; i < 16; i = i + 1) begin
			S = 16'b1 << i; D = 16'b1 << i;
			#1 CK = 1;
			#1 check(1'b1, "single branch on");
			CK = 0;
			#0.1 check(1'b0, "single branch precharged");
			S = 16'b1 << i; D = ~(16'b1 << i);
			#1 CK = 1;
			#1 check(1'b0, "select without its data");
			CK = 0;
			S = ~(16'b1 << i); D = 16'b1 << i;
			#1 CK = 1;
			#1 check(1'b0, "data without its select");
			CK = 0;
		end

		// late rise during evaluation
		S = 0; D = 0;
		#1 CK = 1;
		#0.5 check(1'b0, "evaluation, nothing on");
		S[12] = 1;
		#0.5 check(1'b0, "S12 rose, D12 low");
		D[12] = 1;
		#0.1 check(1'b1, "D12 rose while CK high");
		CK = 0;
		#0.1 check(1'b0, "precharge after late rise");
		S = 0; D = 0;

		// unknown inputs
		#1 CK = 1;
		S[2] = 1; D[2] = 1'bx;
		#0.1 check(1'bx, "D2 unknown on a selected branch");
		D[2] = 1;
		#0.1 check(1'b1, "D2 resolves to 1");
		D[2] = 1'bx;
		#0.1 check(1'b1, "D2 unknown after Y rose");
		CK = 0;
		#0.1 check(1'b0, "precharge with D2 unknown");
		S = 0; D = 0;
		S[4] = 1'bx;
		#1 CK = 1;
		#0.1 check(1'b0, "S4 unknown with D4 low");
		CK = 0; S = 0;

		// unknown clock
		#1 CK = 1'bx;
		#0.1 check(1'b0, "CK unknown, Y low, nothing on");
		S[1] = 1; D[1] = 1;
		#0.1 check(1'bx, "CK unknown, branch 1 on");
		CK = 0;
		#0.1 check(1'b0, "CK low after unknown");
		CK = 1;
		#0.1 check(1'b1, "evaluation, branch 1 on");
		S = 0; D = 0;
		CK = 1'bx;
		#0.1 check(1'bx, "CK unknown after Y rose");
		CK = 0;
		#0.1 check(1'b0, "CK low again");

		if (errors == 0)
			$display("PASS");
		else
			$display("FAIL (%0d errors)", errors);
		$finish;
	end

endmodule
