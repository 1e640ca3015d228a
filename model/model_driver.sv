// Steps the real-number model through a list of envelope and drive-phase points.

`timescale 1ns / 1ps

`ifndef MODEL_TABLE
`define MODEL_TABLE "model_table.txt"
`endif

module model_driver;

    real  drive_phase_deg = 0.0;
    real  venv            = 0.0;
    real  amplitude_v;
    real  phase_deg;
    real  reading_deg;
    real  test_v;
    logic test_hiz;

    // Icarus 13 gives a string parameter only a literal, not another
    // parameter, so the table's path comes in as a macro.
    polar_pa_model #(.TABLE(`MODEL_TABLE)) model (
        .drive_phase_deg(drive_phase_deg),
        .venv           (venv),
        .en             (1'b1),
        .det_en         (1'b1),
        .hold           (1'b0),
        .route          (1'b0),
        .amplitude_v    (amplitude_v),
        .phase_deg      (phase_deg),
        .reading_deg    (reading_deg),
        .test_v         (test_v),
        .test_hiz       (test_hiz)
    );

    initial begin : run
        string points_path;
        string results_path;
        int    points;
        int    results;
        int    line_number;
        string line;
        string extra;
        real   point_venv, point_phase;

        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "+points=FILE and +results=FILE are needed");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "%s: cannot open the points", points_path);
        results = $fopen(results_path, "w");
        if (results == 0)
            $fatal(1, "%s: cannot write the results", results_path);
        $fdisplay(results, "# venv_v amplitude_v phase_deg reading_deg");

        // The table is read at time 0.
        #1;
        line_number = 0;
        while (!$feof(points)) begin
            line = "";
            if ($fgets(line, points) == 0)
                break;
            line_number++;
            // the model's own test of its table lines, so both files read alike
            if (model.is_comment_or_blank(line))
                continue;
            if ($sscanf(line, "%f %f %s", point_venv, point_phase, extra) != 2)
                $fatal(1, "%s:%0d: expected venv_v drive_phase_deg", points_path, line_number);

            venv            = point_venv;
            drive_phase_deg = point_phase;
            #1;
            $fdisplay(results, "%.12e %.12e %.12e %.12e", venv, amplitude_v, phase_deg,
                      reading_deg);
        end

        $fclose(points);
        $fclose(results);
        $finish(0);
    end

endmodule
