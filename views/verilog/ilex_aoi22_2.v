// ilex.verilog from build/cells/ilex_aoi22_2.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_aoi22_2 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	// Function
	assign Y = ~(A1 & A2 | B1 & B2);

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	specify
		(A1 => Y) = (149, 118);
		(A2 => Y) = (159, 123);
		(B1 => Y) = (137, 107);
		(B2 => Y) = (146, 111);
	endspecify

endmodule
`endcelldefine
