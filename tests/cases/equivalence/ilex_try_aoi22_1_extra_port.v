// AOI22 model with a fifth input the netlist lacks
`timescale 1ns/10ps
`celldefine
module ilex_try_aoi22_1 (Y, A1, A2, B1, B2, C1);

	output Y;
	input A1, A2, B1, B2, C1;

	assign Y = ~(A1 & A2 | B1 & B2);

endmodule
`endcelldefine
