// AOI22 model without a timescale, which Icarus Verilog warns about
`celldefine
module ilex_try_aoi22_1 (Y, A1, A2, B1, B2);

	output Y;
	input A1, A2, B1, B2;

	assign Y = ~(A1 & A2 | B1 & B2);

endmodule
`endcelldefine
