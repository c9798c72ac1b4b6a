`timescale 1ns/10ps
module tb_tinv;

	reg A, EN, A2, EN2;
	wire Y, BUS;
	integer errors;

	abwide_tinv_x2 dut (.Y(Y), .A(A), .EN(EN));

	// two drivers on one net
	abwide_tinv_x2 drive1 (.Y(BUS), .A(A), .EN(EN));
	abwide_tinv_x2 drive2 (.Y(BUS), .A(A2), .EN(EN2));

	task check(input actual, input expected, input [8*40:1] what);
		begin
			if (actual !== expected) begin
				errors = errors + 1;
				$display("FAIL at %0.2f ns: %0s, got %b, expected %b", $realtime, what, actual, expected);
			end
		end
	endtask

	initial begin
		errors = 0;
		A2 = 0; EN2 = 0;

		// enabled
		EN = 1; A = 0;
		#1 check(Y, 1'b1, "EN high, A low");
		A = 1;
		#1 check(Y, 1'b0, "EN high, A high");
		A = 1'bx;
		#1 check(Y, 1'bx, "EN high, A unknown");

		// disabled
		EN = 0; A = 0;
		#1 check(Y, 1'bz, "EN low, A low");
		A = 1;
		#1 check(Y, 1'bz, "EN low, A high");

		// unknown enable
		EN = 1'bx; A = 0;
		#1 check(Y, 1'bx, "EN unknown, A low");
		A = 1;
		#1 check(Y, 1'bx, "EN unknown, A high");

		// shared net
		EN = 0; EN2 = 0;
		#1 check(BUS, 1'bz, "bus, both off");
		EN = 1; A = 1; A2 = 0;
		#1 check(BUS, 1'b0, "bus, first driver on");
		EN = 0; EN2 = 1;
		#1 check(BUS, 1'b1, "bus, second driver on");
		EN = 1;
		#1 check(BUS, 1'bx, "bus, both on and opposed");

		if (errors == 0)
			$display("PASS");
		else
			$display("FAIL (%0d errors)", errors);
		$finish;
	end

endmodule
