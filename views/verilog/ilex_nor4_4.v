// ilex.verilog from build/cells/ilex_nor4_4.json and build/lib/ilex_typ_1p20V_25C.lib
`timescale 1ps/1ps
`celldefine
module ilex_nor4_4 (Y, A, B, C, D);

	output Y;
	input A, B, C, D;

	// Function
	assign Y = ~(A | B | C | D);

	// Timing
	// delays: ilex_typ_1p20V_25C.lib at input slew 0.0966 ns and load 0.0234 pF, in ps
	specify
		(A => Y) = (214, 146);
		(B => Y) = (211, 142);
		(C => Y) = (222, 149);
		(D => Y) = (218, 145);
	endspecify

endmodule
`endcelldefine
