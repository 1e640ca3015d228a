// Serial test-mode sequencer for the class-E PA macro.

`timescale 1ns / 1ps

module pa_test_seq (
    input  logic SCLK,
    input  logic SDI,
    input  logic CSB,
    input  logic RST_N,
    output logic pa_en,
    output logic det_en,
    output logic hold,
    output logic route
);

    // COMMAND FIELDS
    localparam logic [1:0] MODE_TRANSMIT = 2'b01;
    localparam logic [1:0] MODE_READ     = 2'b10;

    logic [3:0] bit_count;
    logic [6:0] shift;
    logic [9:0] settle_count;

    logic       frame_clear_n;
    logic       command_valid;
    logic [7:0] command;
    logic       settling;

    assign frame_clear_n = RST_N & ~CSB;
    assign command_valid = (bit_count == 4'd7);
    assign command       = {shift, SDI};
    assign settling      = det_en & ~hold;

    // FRAME COUNTER
    // Reset and CSB share one asynchronous clear because yosys read_slang
    // accepts a single asynchronous load per process. A glitch on the AND
    // can only clear the count, which both inputs ask for anyway.
    always_ff @(posedge SCLK or negedge frame_clear_n) begin
        if (!frame_clear_n)
            bit_count <= '0;
        else if (bit_count != 4'd8)
            bit_count <= bit_count + 4'd1;
    end

    // SHIFT REGISTER
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N)
            shift <= '0;
        else if (!CSB && bit_count < 4'd7)
            shift <= {shift[5:0], SDI};
    end

    // MODE AND SETTLE COUNT
    // The count is loaded with (settle + 1) * 16 - 1, so hold rises on the
    // (settle + 1) * 16th SCLK edge after the command edge.
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N) begin
            pa_en        <= 1'b0;
            det_en       <= 1'b0;
            route        <= 1'b0;
            hold         <= 1'b0;
            settle_count <= '0;
        end else if (!CSB && command_valid) begin
            pa_en        <= (command[7:6] == MODE_TRANSMIT) || (command[7:6] == MODE_READ);
            det_en       <= (command[7:6] == MODE_READ);
            route        <= (command[7:6] == MODE_READ);
            hold         <= 1'b0;
            settle_count <= {command[5:0], 4'b1111};
        end else if (settling) begin
            if (settle_count == '0)
                hold <= 1'b1;
            else
                settle_count <= settle_count - 10'd1;
        end
    end

endmodule
