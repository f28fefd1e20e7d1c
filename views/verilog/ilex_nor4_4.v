// ilex.verilog from build/cells/ilex_nor4_4.json
`timescale 1ns/10ps
`celldefine
module ilex_nor4_4 (Y, A, B, C, D);

	output Y;
	input A, B, C, D;

	// Function
	assign Y = ~(A | B | C | D);

endmodule
`endcelldefine
