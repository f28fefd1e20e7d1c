// ilex.verilog from build/cells/ilex_aoi222_1.json
`timescale 1ns/10ps
`celldefine
module ilex_aoi222_1 (Y, A1, A2, B1, B2, C1, C2);

	output Y;
	input A1, A2, B1, B2, C1, C2;

	// Function
	assign Y = ~(A1 & A2 | B1 & B2 | C1 & C2);

endmodule
`endcelldefine
