// AOI22 model cut short, with no endmodule
`timescale 1ns/10ps
`celldefine
module ilex_try_aoi22_1 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	assign Y = ~(A1 & A2 | B1 & B2
