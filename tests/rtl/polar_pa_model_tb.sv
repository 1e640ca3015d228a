`timescale 1ns / 1ps

`ifndef MODEL_TABLE
`define MODEL_TABLE "tests/cases/model_table_known.txt"
`endif

module polar_pa_model_tb;

    localparam real VDD    = 1.8;
    localparam real TAU_NS = 40.0;

    real  drive_phase_deg = 0.0;
    real  venv            = 1.0;
    logic en              = 1'b1;
    logic det_en          = 1'b1;
    logic hold            = 1'b0;
    logic route           = 1'b1;
    real  amplitude_v, phase_deg, reading_deg, test_v;
    logic test_hiz;

    int failures = 0;

    polar_pa_model #(.TABLE(`MODEL_TABLE), .VDD(VDD), .FILTER_TAU_NS(TAU_NS)) dut (
        .drive_phase_deg(drive_phase_deg),
        .venv           (venv),
        .en             (en),
        .det_en         (det_en),
        .hold           (hold),
        .route          (route),
        .amplitude_v    (amplitude_v),
        .phase_deg      (phase_deg),
        .reading_deg    (reading_deg),
        .test_v         (test_v),
        .test_hiz       (test_hiz)
    );

    // HELPERS
    task automatic expect_near(input string label, input real value, input real expected,
                               input real tolerance);
        if (value > expected + tolerance || value < expected - tolerance) begin
            failures++;
            $display("FAIL %t %s: %g, expected %g +- %g", $realtime, label, value, expected,
                     tolerance);
        end
    endtask

    function automatic real test_reading();
        return test_v * 360.0 / VDD;
    endfunction

    initial begin
        // TRACKING FROM ZERO
        #1;
        expect_near("reading at 1.0 V", reading_deg, 76.0, 1e-9);
        #(TAU_NS - 1.0);
        expect_near("test after one time constant", test_reading(), 76.0 * (1.0 - $exp(-1.0)), 1.5);
        #(9.0 * TAU_NS);
        expect_near("test settled", test_reading(), 76.0, 0.01);
        expect_near("test pin volts", test_v, VDD * 76.0 / 360.0, 1e-4);

        // DRIVE PHASE STEP
        drive_phase_deg = 90.0;
        #1;
        expect_near("phase after a drive step", phase_deg, 68.0, 1e-9);
        expect_near("reading after a drive step", reading_deg, 76.0, 1e-9);

        // INTERPOLATION AND ENDS
        venv = 0.75;
        #1;
        expect_near("amplitude at 0.75 V", amplitude_v, 0.475, 1e-9);
        expect_near("phase at 0.75 V", phase_deg, 90.0 - 21.0, 1e-9);
        expect_near("reading at 0.75 V", reading_deg, 78.0, 1e-9);
        venv = 0.25;
        #1;
        expect_near("amplitude below the table", amplitude_v, 0.15, 1e-9);
        expect_near("phase below the table", phase_deg, 70.0, 1e-9);
        venv = 2.0;
        #1;
        expect_near("amplitude above the table", amplitude_v, 1.18 * 2.0 / 1.8, 1e-9);
        expect_near("reading above the table", reading_deg, 70.0, 1e-9);

        // HOLD
        hold = 1'b1;
        venv = 1.8;
        #(5.0 * TAU_NS);
        expect_near("held test reading", test_reading(), 76.0, 0.5);
        hold = 1'b0;
        #(10.0 * TAU_NS);
        expect_near("test after release", test_reading(), 70.0, 0.01);

        // DECAY WITH THE DETECTOR OFF
        det_en = 1'b0;
        #1;
        expect_near("reading with det_en low", reading_deg, 0.0, 0.0);
        #(TAU_NS - 1.0);
        expect_near("test decays", test_reading(), 70.0 * $exp(-1.0), 1.5);

        // ROUTE AND ENABLE
        route = 1'b0;
        #1;
        if (test_hiz !== 1'b1) begin
            failures++;
            $display("FAIL %t test_hiz %b with route low", $realtime, test_hiz);
        end
        expect_near("test pin with route low", test_v, 0.0, 0.0);
        en = 1'b0;
        #1;
        expect_near("amplitude with en low", amplitude_v, 0.0, 0.0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
