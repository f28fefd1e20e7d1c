// Routed block: frame decoder with CRC-8
//
// A frame on the byte stream is the start byte 8'h7E, a header byte {address, opcode} and a CRC-8 byte
// (polynomial x^8 + x^2 + x + 1, initial value 8'hFF, most significant bit first, no final XOR) over
// the header. Run over the header and the CRC byte, the CRC is zero for a good frame. A good frame for
// this block's address sets or clears one bit of the control register (opcode[3] is the value,
// opcode[2:0] the bit) and clears the error counter. A bad frame counts the error counter up to 15.
//
// The data registers have no reset, because ilex_dfsei_1 has none. The CRC is loaded at each start
// byte, the header as it arrives, and the control register and error counter by frames. The frame
// state and the result pulses need a known state after power-up, so they are kit flip-flops with
// asynchronous reset.
module ilex_block (
    input  wire       clk,
    input  wire       rst_n,      // asynchronous reset of the frame state
    input  wire [7:0] rx_data,    // received byte
    input  wire       rx_valid,   // rx_data holds a new byte in this cycle
    input  wire [3:0] my_addr,    // this block's address
    input  wire [2:0] rd_sel,     // one-hot read select: control, status, CRC
    output wire [7:0] rd_data,
    output wire [7:0] ctrl_out,   // the control register
    output reg        frame_ok,   // one cycle after a good frame for this address
    output reg        frame_bad,  // one cycle after a frame with a CRC error
    output wire       irq_n,      // low after a good or a bad frame, each enabled by a bit of ctrl
    output wire       wake_n,     // low at a start byte or while the error counter is full, each enabled by ctrl
    output wire       stall_n,    // low while a byte is offered or a frame is in progress, if ctrl enables it
    output wire       fault_n,    // low after a bad frame or while the error counter is full, if ctrl enables it
    output wire       idle        // high while no frame is in progress, no byte is offered and no result is out
);
    localparam [7:0] START = 8'h7E;
    localparam [1:0] WAIT_START = 2'd0, WAIT_HEADER = 2'd1, WAIT_CRC = 2'd2;

    // frame state, kit flip-flops with reset
    reg [1:0] state;

    // data registers, ilex_dfsei_1
    reg [7:0] crc;
    reg       addressed;
    reg [3:0] opcode;
    reg [7:0] ctrl;
    reg [3:0] errors;

    function [7:0] crc_byte(input [7:0] c, input [7:0] d);
        integer i;
        reg [7:0] r;
        begin
            r = c;
            for (i = 7; i >= 0; i = i - 1)
                r = {r[6:0], 1'b0} ^ ((r[7] ^ d[i]) ? 8'h07 : 8'h00);
            crc_byte = r;
        end
    endfunction

    wire [7:0] crc_next = crc_byte(crc, rx_data);
    wire start = rx_valid && rx_data == START && state == WAIT_START;
    wire last = rx_valid && state == WAIT_CRC;
    wire good = last && crc_next == 8'h00;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT_START;
            frame_ok <= 1'b0;
            frame_bad <= 1'b0;
        end else begin
            frame_ok <= good && addressed;
            frame_bad <= last && !good;
            if (start)
                state <= WAIT_HEADER;
            else if (rx_valid && state == WAIT_HEADER)
                state <= WAIT_CRC;
            else if (last)
                state <= WAIT_START;
        end
    end

    always @(posedge clk) begin
        if (start)
            crc <= 8'hFF;
        else if (rx_valid && state != WAIT_START)
            crc <= crc_next;

        if (rx_valid && state == WAIT_HEADER) begin
            addressed <= rx_data[7:4] == my_addr;
            opcode <= rx_data[3:0];
        end

        if (good && addressed)
            ctrl[opcode[2:0]] <= opcode[3];

        if (good && addressed)
            errors <= 4'd0;
        else if (last && !good && errors != 4'hF)
            errors <= errors + 4'd1;
    end

    // read port, an AND-OR of three pairs in each bit
    wire [7:0] status = {errors, addressed, opcode[3], state};
    assign rd_data = ({8{rd_sel[0]}} & ctrl) | ({8{rd_sel[1]}} & status) | ({8{rd_sel[2]}} & crc);
    assign ctrl_out = ctrl;

    // Synthesis with the own Liberty maps the read port to ilex_aoi222_1, but its picks of the other
    // own gates come and go with small changes of the RTL (never an ilex_aoi22_2, ilex_aoi22_4 or
    // ilex_oai22_2 so far), so these five outputs instantiate them.
    wire errors_full = &errors;
    wire busy = |state;
    wire result = frame_ok | frame_bad;
    ilex_aoi22_4 u_irq (.A1(frame_ok), .A2(ctrl[7]), .B1(frame_bad), .B2(ctrl[6]), .Y(irq_n));
    ilex_aoi22_2 u_wake (.A1(start), .A2(ctrl[5]), .B1(errors_full), .B2(ctrl[4]), .Y(wake_n));
    ilex_oai22_2 u_stall (.A1(rx_valid), .A2(busy), .B1(ctrl[3]), .B2(ctrl[2]), .Y(stall_n));
    ilex_oai22_1 u_fault (.A1(frame_bad), .A2(errors_full), .B1(ctrl[1]), .B2(ctrl[0]), .Y(fault_n));
    ilex_nor4_4 u_idle (.A(state[0]), .B(state[1]), .C(rx_valid), .D(result), .Y(idle));
endmodule
