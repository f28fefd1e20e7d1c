// ilex.verilog from build/cells/ilex_aoi222_1.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_aoi222_1 (Y, A1, A2, B1, B2, C1, C2);

	output Y;
	input A1, A2, B1, B2, C1, C2;

	// Function
	assign Y = ~(A1 & A2 | B1 & B2 | C1 & C2);

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	specify
		(A1 => Y) = (339, 179);
		(A2 => Y) = (349, 182);
		(B1 => Y) = (327, 170);
		(B2 => Y) = (338, 173);
		(C1 => Y) = (299, 158);
		(C2 => Y) = (312, 161);
	endspecify

endmodule
`endcelldefine
