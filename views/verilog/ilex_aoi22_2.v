// ilex.verilog from build/cells/ilex_aoi22_2.json
`timescale 1ns/10ps
`celldefine
module ilex_aoi22_2 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	// Function
	assign Y = ~(A1 & A2 | B1 & B2);

endmodule
`endcelldefine
