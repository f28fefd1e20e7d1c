// ilex.verilog from build/cells/ilex_oai22_2.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_oai22_2 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	// Function
	assign Y = ~((A1 | A2) & (B1 | B2));

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	specify
		(A1 => Y) = (148, 123);
		(A2 => Y) = (154, 129);
		(B1 => Y) = (131, 112);
		(B2 => Y) = (137, 119);
	endspecify

endmodule
`endcelldefine
