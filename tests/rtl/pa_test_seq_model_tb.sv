`timescale 1ns / 1ps

module pa_test_seq_model_tb;

    parameter int ROUNDS = 3000;    // random frame groups after the directed frames
    parameter int SEED   = 4711;

    localparam real HALF_PERIOD   = 10.0;   // SCLK at 50 MHz
    localparam real VDD           = 1.8;
    localparam real TOLERANCE_DEG = 0.5;    // held TEST reading against the reading at hold

    logic SCLK  = 1'b0;
    logic SDI   = 1'b0;
    logic CSB   = 1'b1;
    logic RST_N = 1'b0;
    logic pa_en, det_en, hold, route;

    real  venv            = 1.0;
    real  drive_phase_deg = 0.0;
    real  amplitude_v, phase_deg, reading_deg, test_v;
    logic test_hiz;

    int seed       = SEED;
    int frames     = 0;
    int checks     = 0;
    int failures   = 0;
    int held_reads = 0;

    `include "seq_serial.svh"

    // Icarus does not pass a string parameter on to an instance, so the
    // table path is a literal.
    polar_pa_model #(
        .TABLE("tests/cases/seq_model_table.txt"),
        .VDD  (VDD)
    ) model (
        .drive_phase_deg(drive_phase_deg),
        .venv           (venv),
        .en             (pa_en),
        .det_en         (det_en),
        .hold           (hold),
        .route          (route),
        .amplitude_v    (amplitude_v),
        .phase_deg      (phase_deg),
        .reading_deg    (reading_deg),
        .test_v         (test_v),
        .test_hiz       (test_hiz)
    );

    always #(HALF_PERIOD) SCLK = ~SCLK;

    // REFERENCE MODEL OF THE COMMAND TABLE
    logic       expect_pa_en, expect_det_en, expect_route, expect_hold;
    logic [7:0] word;
    int         bits_taken;      // bits of the open frame, at most 8
    int         edges_in_read;   // SCLK edges since the test read was decoded
    int         wait_edges;      // (settle + 1) x 16

    task automatic clear_reference;
        expect_pa_en  = 1'b0;
        expect_det_en = 1'b0;
        expect_route  = 1'b0;
        expect_hold   = 1'b0;
        bits_taken    = 0;
        edges_in_read = 0;
    endtask

    task automatic decode(input logic [7:0] command);
        case (command[7:6])
            2'b01:   {expect_pa_en, expect_det_en, expect_route} = 3'b100;
            2'b10:   {expect_pa_en, expect_det_en, expect_route} = 3'b111;
            default: {expect_pa_en, expect_det_en, expect_route} = 3'b000;
        endcase
        expect_hold   = 1'b0;
        edges_in_read = 0;
        wait_edges    = (command[5:0] + 1) * 16;
    endtask

    initial clear_reference();

    always @(negedge RST_N) clear_reference();

    always @(posedge CSB) bits_taken = 0;

    always @(posedge SCLK) begin
        if (RST_N !== 1'b1) begin
            clear_reference();
        end else begin
            if (expect_det_en && !expect_hold) begin
                edges_in_read++;
                if (edges_in_read == wait_edges)
                    expect_hold = 1'b1;
            end
            if (CSB !== 1'b0) begin
                bits_taken = 0;
            end else if (bits_taken < 8) begin
                word = {word[6:0], SDI};
                bits_taken++;
                if (bits_taken == 8)
                    decode(word);
            end
        end
    end

    // CHECKS
    real held_reading;

    always @(posedge expect_hold) begin
        held_reading = reading_deg;
        held_reads++;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %t: %s", $realtime, what);
    endtask

    task automatic check_output(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b, the command table gives %b", name, actual, expected));
    endtask

    task automatic check_all;
        real held_now;

        check_output("pa_en", pa_en, expect_pa_en);
        check_output("det_en", det_en, expect_det_en);
        check_output("route", route, expect_route);
        check_output("hold", hold, expect_hold);

        checks++;
        if (route !== 1'b1 && test_hiz !== 1'b1)
            fail("TEST is driven while route is low");

        checks++;
        if (pa_en !== 1'b1 && amplitude_v != 0.0)
            fail($sformatf("RFOUT carries %.3f V with pa_en low", amplitude_v));

        if (expect_hold && hold === 1'b1 && route === 1'b1) begin
            held_now = test_v * 360.0 / VDD;
            checks++;
            if (held_now - held_reading > TOLERANCE_DEG || held_reading - held_now > TOLERANCE_DEG)
                fail($sformatf("held reading %.3f deg, %.3f deg at hold", held_now, held_reading));
        end
    endtask

    always @(negedge SCLK) if ($realtime > 2 * HALF_PERIOD) check_all();

    always @(negedge RST_N) #1 check_all();

    // STIMULUS HELPERS
    function automatic int pick(input int low, input int high);
        return low + ({$random(seed)} % (high - low + 1));
    endfunction

    // A delay after a clock edge ends 0.05 ns off the 0.1 ns grid, and a
    // width stays on it, so that no stimulus edge meets an SCLK edge.
    function automatic real after_edge(input real low_ns, input real high_ns);
        return low_ns + 0.05 + pick(0, int'((high_ns - low_ns) * 10.0)) / 10.0;
    endfunction

    function automatic real width(input real low_ns, input real high_ns);
        return low_ns + pick(0, int'((high_ns - low_ns) * 10.0)) / 10.0;
    endfunction

    // The random frames keep their own tasks rather than shift_bits and
    // send_command. send_bits counts frames and returns at the falling edge of
    // the last bit, so a glitch or reset can land before that bit is taken, and
    // close_frame leaves SDI at the drawn idle level.
    task automatic send_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            @(negedge SCLK);
            if (CSB)
                frames++;
            CSB = 1'b0;
            SDI = bits[i];
        end
    endtask

    task automatic close_frame(input logic idle);
        @(negedge SCLK);
        CSB = 1'b1;
        SDI = idle;
    endtask

    task automatic idle_cycles(input int count);
        repeat (count) @(negedge SCLK);
    endtask

    task automatic command_frame(input logic [7:0] command, input logic idle);
        send_bits({8'h00, command}, 8);
        close_frame(idle);
    endtask

    // Read wait in SCLK edges for a settle field
    function automatic int read_edges(input logic [5:0] settle);
        return (settle + 1) * 16;
    endfunction

    task automatic reset_pulse;
        @(negedge SCLK);
        #(after_edge(0.0, 17.0)) RST_N = 1'b0;
        #(width(2.0, 25.0)) RST_N = 1'b1;
    endtask

    // A high pulse inside a frame, or a low one while idle
    task automatic csb_glitch;
        logic level;
        level = CSB;
        @(negedge SCLK);
        #(after_edge(0.0, 18.0)) CSB = ~level;
        #(width(1.0, 6.0)) CSB = level;
    endtask

    // The envelope moves only while no read is settling, so that the filter
    // has the whole settle count to follow the step.
    task automatic move_envelope;
        if (!expect_det_en || expect_hold)
            venv = 0.5 + 1.3 * pick(0, 1000) / 1000.0;
        drive_phase_deg = pick(-1800, 1800) / 10.0;
    endtask

    function automatic logic [5:0] random_settle;
        int draw;
        draw = pick(0, 99);
        if (draw < 70)
            return pick(0, 3);
        else if (draw < 92)
            return pick(4, 15);
        else
            return pick(16, 63);
    endfunction

    // DIRECTED FRAMES
    task automatic directed_frames;
        // settle 0 and 63, SDI idle low, then high, during the count
        command_frame(8'b10_000000, 1'b0);
        idle_cycles(read_edges(0) + 8);
        command_frame(8'b10_000000, 1'b1);
        idle_cycles(read_edges(0) + 8);
        command_frame(8'b10_111111, 1'b1);
        idle_cycles(read_edges(63) + 8);
        command_frame(8'b10_111111, 1'b0);
        idle_cycles(read_edges(63) + 8);

        // frame left open through the count, SDI at 0, which reads as an off command
        send_bits(16'h00_80, 8);
        SDI = 1'b0;
        idle_cycles(read_edges(0) + 8);
        close_frame(1'b0);

        // reserved mode and transmit
        command_frame(8'b11_111111, 1'b1);
        idle_cycles(1100);
        command_frame(8'b01_000000, 1'b0);
        idle_cycles(20);

        // short frame, then a read
        send_bits(16'b10101, 5);
        close_frame(1'b1);
        command_frame(8'b10_000001, 1'b0);
        idle_cycles(read_edges(1) + 4);

        // long frame
        send_bits(16'b01_000010_11, 10);
        close_frame(1'b0);
        idle_cycles(10);

        // glitch on CSB after three bits
        send_bits(16'b100, 3);
        csb_glitch();
        send_bits({8'h00, 8'b10_000000}, 8);
        close_frame(1'b0);
        idle_cycles(read_edges(0) + 4);

        // reset inside a frame, then inside a settle count
        send_bits(16'b1000, 4);
        reset_pulse();
        close_frame(1'b0);
        command_frame(8'b10_000010, 1'b1);
        idle_cycles(20);
        reset_pulse();
        idle_cycles(read_edges(2));

        // off
        command_frame(8'b00_000000, 1'b0);
        idle_cycles(10);
    endtask

    // RANDOM FRAMES
    task automatic random_frame;
        int         kind;
        int         edges;
        logic [7:0] command;
        logic [7:0] tail;
        logic       idle;

        kind          = pick(0, 99);
        command[7:6]  = pick(0, 3);
        command[5:0]  = random_settle();
        tail          = pick(0, 255);
        idle          = pick(0, 1);
        edges         = read_edges(command[5:0]);

        move_envelope();
        if (kind < 45) begin
            command_frame(command, idle);
            if (command[7:6] == 2'b10)
                idle_cycles(pick(0, 1) ? edges + pick(0, 40) : pick(1, edges + 20));
            else
                idle_cycles(pick(2, 60));
        end else if (kind < 55) begin
            send_bits(pick(0, 255), pick(1, 7));
            close_frame(idle);
            idle_cycles(pick(1, 20));
        end else if (kind < 63) begin
            send_bits({command, tail}, pick(9, 16));
            close_frame(idle);
            idle_cycles(pick(1, 30));
        end else if (kind < 71) begin
            send_bits(pick(0, 255), pick(1, 7));
            csb_glitch();
            command_frame(command, idle);
            idle_cycles(pick(1, edges + 20));
        end else if (kind < 77) begin
            csb_glitch();
            idle_cycles(pick(1, 20));
        end else if (kind < 85) begin
            send_bits(pick(0, 255), pick(1, 8));
            reset_pulse();
            send_bits(pick(0, 255), pick(0, 8));
            close_frame(idle);
            idle_cycles(pick(1, 20));
        end else if (kind < 92) begin
            command_frame({2'b10, command[5:0]}, idle);
            idle_cycles(pick(1, edges - 1));
            reset_pulse();
            idle_cycles(pick(1, 20));
        end else begin
            send_bits({8'h00, 2'b10, command[5:0]}, 8);
            SDI = idle;
            idle_cycles(edges + pick(-8, 20));
            close_frame(idle);
            idle_cycles(pick(1, 20));
        end
    endtask

    // RUN
    initial begin
        $timeformat(-9, 3, " ns", 0);
        #15.35 RST_N = 1'b1;

        directed_frames();
        repeat (ROUNDS) random_frame();
        idle_cycles(4);

        $display("frames = %0d", frames);
        $display("held_reads = %0d", held_reads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #500ms $fatal(1, "seq_bench did not finish");
    end

endmodule
