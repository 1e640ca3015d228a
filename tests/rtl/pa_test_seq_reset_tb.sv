`timescale 1ns / 1ps

module pa_test_seq_reset_tb;

    localparam real HALF_PERIOD    = 10.0;
    localparam int  RESET_CYCLES   = 6;
    localparam int  RELEASE_CYCLES = 40;

    logic SCLK  = 1'b0;
    logic SDI   = 1'b0;
    logic CSB   = 1'b1;
    logic RST_N = 1'b1;
    logic pa_en, det_en, hold, route;

    logic clock_run       = 1'b1;   // free-running SCLK, else driven by the case
    logic sampling        = 1'b0;
    int   unknown_outputs = 0;
    int   samples         = 0;
    int   resets          = 0;
    int   seed            = 20261;

    `include "seq_serial.svh"

    always #(HALF_PERIOD) if (clock_run) SCLK = ~SCLK;

    // OUTPUT SAMPLER
    // Each output is compared bit by bit, because $isunknown on a
    // concatenation is not reliable in Icarus.
    always #0.5 if (sampling) begin
        samples++;
        count_unknown(pa_en, "pa_en");
        count_unknown(det_en, "det_en");
        count_unknown(hold, "hold");
        count_unknown(route, "route");
    end

    task automatic count_unknown(input logic value, input string name);
        if (value === 1'bx || value === 1'bz) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("UNKNOWN %t: %s is %b", $realtime, name, value);
        end
    endtask

    // RESET WITH DISTURBED INPUTS
    // style 0: SCLK, SDI and CSB all x while RST_N is low
    // style 1: SCLK keeps running while SDI and CSB toggle at random instants
    task automatic reset_with_inputs(input int style);
        int offset_ps = 1000 + ({$random(seed)} % 18000);
        #(offset_ps * 1ps);
        RST_N = 1'b0;
        resets++;
        if (style == 0) begin
            clock_run = 1'b0;
            SCLK = 1'bx;
            SDI  = 1'bx;
            CSB  = 1'bx;
        end
        #1 sampling = 1'b1;

        if (style == 0) begin
            #(RESET_CYCLES * 2 * HALF_PERIOD);
        end else begin
            repeat (RESET_CYCLES * 8) begin
                #(({$random(seed)} % 5000) * 1ps);
                case ({$random(seed)} % 3)
                    0: SDI = ~SDI;
                    1: CSB = ~CSB;
                    default: begin
                        SDI = ~SDI;
                        CSB = ~CSB;
                    end
                endcase
            end
        end

        // known idle inputs, then release between two SCLK edges
        if (style == 0) begin
            SCLK = 1'b0;
            SDI  = 1'b0;
            CSB  = 1'b1;
            #(HALF_PERIOD);
            clock_run = 1'b1;
        end else begin
            @(negedge SCLK);
            SDI = 1'b0;
            CSB = 1'b1;
        end
        #(HALF_PERIOD / 2) RST_N = 1'b1;

        repeat (RELEASE_CYCLES) @(posedge SCLK);
        #1 sampling = 1'b0;
    endtask

    // MODES BEFORE RESET
    task automatic enter_mode(input int mode);
        case (mode)
            0: send_command(8'b00_000000);                  // off
            1: send_command(8'b01_010101);                  // transmit
            2: begin                                        // test read, in the settle count
                send_command(8'b10_000011);
                repeat (20) @(posedge SCLK);
            end
            3: begin                                        // test read, held
                send_command(8'b10_000000);
                repeat (24) @(posedge SCLK);
            end
            4: send_command(8'b11_101010);                  // reserved
            default: begin                                  // inside a frame
                send_command(8'b01_000000);
                shift_bits(16'b10_0, 3);
            end
        endcase
    endtask

    // CASES
    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up with every input unknown
        SCLK = 1'bx;
        SDI  = 1'bx;
        CSB  = 1'bx;
        clock_run = 1'b0;
        #3 RST_N = 1'b0;
        resets++;
        #1 sampling = 1'b1;
        #100;
        SCLK = 1'b0;
        SDI  = 1'b0;
        CSB  = 1'b1;
        clock_run = 1'b1;
        #15 RST_N = 1'b1;
        repeat (RELEASE_CYCLES) @(posedge SCLK);
        #1 sampling = 1'b0;

        for (int style = 0; style < 2; style++)
            for (int mode = 0; mode < 6; mode++) begin
                enter_mode(mode);
                reset_with_inputs(style);
            end

        $display("resets = %0d", resets);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "reset test did not finish");
    end

endmodule
