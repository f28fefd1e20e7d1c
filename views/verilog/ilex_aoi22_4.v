// ilex.verilog from build/cells/ilex_aoi22_4.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_aoi22_4 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	// Function
	assign Y = ~(A1 & A2 | B1 & B2);

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	specify
		(A1 => Y) = (112, 92);
		(A2 => Y) = (120, 95);
		(B1 => Y) = (101, 81);
		(B2 => Y) = (109, 86);
	endspecify

endmodule
`endcelldefine
