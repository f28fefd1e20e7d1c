// ilex.verilog from build/cells/ilex_dfsei_1.json
`timescale 1ns/10ps
`celldefine
module ilex_dfsei_1 (Q, CLK, D);

	output Q;
	input CLK, D;
	reg IQ;

	// Function
	always @(posedge CLK)
		IQ <= D;
	assign Q = IQ;

endmodule
`endcelldefine
