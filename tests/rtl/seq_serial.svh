    // SEQUENCER UNDER TEST
    pa_test_seq dut (
        .SCLK  (SCLK),
        .SDI   (SDI),
        .CSB   (CSB),
        .RST_N (RST_N),
        .pa_en (pa_en),
        .det_en(det_en),
        .hold  (hold),
        .route (route)
    );

    // FRAME HELPERS
    // Drive nbits of data MSB first, changing SDI on falling edges. Returns
    // at the rising edge of the last bit, with CSB still low.
    task automatic shift_bits(input logic [15:0] data, input int nbits);
        for (int i = nbits - 1; i >= 0; i--) begin
            @(negedge SCLK);
            CSB = 1'b0;
            SDI = data[i];
            @(posedge SCLK);
        end
    endtask

    task automatic end_frame;
        @(negedge SCLK);
        CSB = 1'b1;
        SDI = 1'b0;
    endtask

    task automatic send_command(input logic [7:0] command);
        shift_bits({8'h00, command}, 8);
        end_frame();
    endtask
