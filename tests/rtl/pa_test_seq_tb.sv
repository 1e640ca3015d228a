`timescale 1ns / 1ps

module pa_test_seq_tb;

    localparam real HALF_PERIOD = 10.0;

    logic SCLK  = 1'b0;
    logic SDI   = 1'b0;
    logic CSB   = 1'b1;
    logic RST_N = 1'b1;
    logic pa_en, det_en, hold, route;

    int failures   = 0;
    bit reset_seen = 1'b0;

    `include "seq_serial.svh"

    always #(HALF_PERIOD) SCLK = ~SCLK;

    // OUTPUT KNOWN CHECK
    // Icarus returns 1 from $isunknown on a concatenation of known bits, so
    // the reduction XOR is compared with x instead.
    always @(negedge RST_N) reset_seen = 1'b1;

    always @(SCLK or pa_en or det_en or hold or route) begin
        #0.001;
        if (reset_seen && ((^{pa_en, det_en, hold, route}) === 1'bx)) begin
            failures++;
            $display("FAIL %t: unknown output %b%b%b%b", $realtime, pa_en, det_en, hold, route);
        end
    end

    // HELPERS
    task automatic expect_outputs(input string label, input logic [3:0] expected);
        if ({pa_en, det_en, route, hold} !== expected) begin
            failures++;
            $display("FAIL %t %s: pa_en det_en route hold = %b%b%b%b, expected %b",
                     $realtime, label, pa_en, det_en, route, hold, expected);
        end
    endtask

    // Checks hold on every edge after the command edge: low for the first
    // (settle + 1) * 16 - 1 edges, high from the (settle + 1) * 16th on.
    task automatic check_settle(input logic [5:0] settle);
        int edges = (settle + 1) * 16;
        shift_bits({8'h00, 2'b10, settle}, 8);
        #1 expect_outputs($sformatf("read settle %0d start", settle), 4'b1110);
        end_frame();
        for (int edge_index = 1; edge_index <= edges + 4; edge_index++) begin
            @(posedge SCLK);
            #1;
            if (edge_index < edges)
                expect_outputs($sformatf("settle %0d edge %0d", settle, edge_index), 4'b1110);
            else
                expect_outputs($sformatf("settle %0d edge %0d", settle, edge_index), 4'b1111);
        end
    endtask

    // Called just after a rising edge. Reset is released before the next
    // falling edge, so no SCLK edge falls inside the pulse.
    task automatic pulse_reset;
        #3;
        RST_N = 1'b0;
        #1;
        expect_outputs("during reset", 4'b0000);
        #4;
        RST_N = 1'b1;
    endtask

    // CASES
    initial begin
        $timeformat(-9, 3, " ns", 0);
        #5 RST_N = 1'b0;
        #1 expect_outputs("power-on reset", 4'b0000);
        #40 RST_N = 1'b1;
        repeat (3) @(posedge SCLK);

        // transmit
        send_command(8'b01_101010);
        expect_outputs("transmit", 4'b1000);
        repeat (100) @(posedge SCLK);
        #1 expect_outputs("transmit held", 4'b1000);

        // test read, shortest and longest settle
        check_settle(6'd0);
        send_command(8'b00_000000);
        expect_outputs("off after read", 4'b0000);
        check_settle(6'd63);

        // a transmit command ends the read
        send_command(8'b01_000000);
        expect_outputs("transmit after read", 4'b1000);

        // short frame is dropped, next frame decodes
        send_command(8'b00_000000);
        shift_bits(16'b10111, 5);
        end_frame();
        repeat (2) @(posedge SCLK);
        #1 expect_outputs("after short frame", 4'b0000);
        send_command(8'b01_000011);
        expect_outputs("command after short frame", 4'b1000);

        // long frame acts on its first eight bits
        send_command(8'b00_000000);
        shift_bits(16'b10_000000_01, 10);
        #1 expect_outputs("long frame bits 9 and 10", 4'b1110);
        end_frame();
        repeat (15) @(posedge SCLK);
        #1 expect_outputs("long frame settle", 4'b1111);
        send_command(8'b01_000000);
        expect_outputs("command after long frame", 4'b1000);

        // reserved mode is off
        check_settle(6'd1);
        send_command(8'b11_111111);
        expect_outputs("reserved mode", 4'b0000);
        repeat (1100) @(posedge SCLK);
        #1 expect_outputs("reserved mode held", 4'b0000);

        // reset inside a frame restarts the bit count
        send_command(8'b01_000000);
        shift_bits(16'b1010, 4);
        #1 pulse_reset();
        shift_bits(16'b10_000000, 8);
        #1 expect_outputs("frame after reset", 4'b1110);
        end_frame();

        // reset inside a settle count
        send_command(8'b10_000101);
        repeat (40) @(posedge SCLK);
        #1 expect_outputs("before reset in settle", 4'b1110);
        pulse_reset();
        repeat (200) @(posedge SCLK);
        #1 expect_outputs("after reset in settle", 4'b0000);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
