// ilex.verilog from build/cells/ilex_dfsei_1.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_dfsei_1 (Q, CLK, D);

	output Q;
	input CLK, D;
	reg IQ;
	reg notifier;

	// Function
	always @(posedge CLK)
		IQ <= D;
	assign Q = IQ;

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	// setup and hold: larger of rise and fall constraint at data slew 0.0186 ns and CLK slew 0.0186 ns, in ps
	// pulse widths: at CLK slew 0.0186 ns, in ps
	specify
		(CLK => Q) = (346, 311);
`ifdef YOSYS
		$setuphold(posedge CLK, D, 100, 23);
`else
		$setuphold(posedge CLK, D, 100, 23, notifier);
		$width(posedge CLK, 289, 0, notifier);
		$width(negedge CLK, 119, 0, notifier);
`endif
	endspecify

endmodule
`endcelldefine
