// AOI22 model with its output listed after the inputs
`timescale 1ns/10ps
`celldefine
module ilex_try_aoi22_1 (A1, A2, B1, B2, Y);

	output Y;
	input A1, A2, B1, B2;

	assign Y = ~(A1 & A2 | B1 & B2);

endmodule
`endcelldefine
