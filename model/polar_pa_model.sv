// Real-number model of the polar PA macro, read from a table of its corner.

`timescale 1ns / 1ps

module polar_pa_model #(
    parameter string TABLE         = "model_table.txt",
    parameter real   VDD           = 1.8,
    parameter real   FILTER_TAU_NS = 20.0,  // test reading decay in det_start, tt, extracted core
    parameter real   STEP_NS       = 1.0
) (
    input  real  drive_phase_deg,
    input  real  venv,
    input  logic en,
    input  logic det_en,
    input  logic hold,
    input  logic route,
    output real  amplitude_v,
    output real  phase_deg,
    output real  reading_deg,
    output real  test_v,
    output logic test_hiz
);

    localparam int MAX_ROWS = 256;

    real table_venv      [0:MAX_ROWS-1];
    real table_amplitude [0:MAX_ROWS-1];
    real table_phase     [0:MAX_ROWS-1];
    real table_reading   [0:MAX_ROWS-1];
    int  rows   = 0;
    bit  loaded = 1'b0;

    real filter_state = 0.0;

    // TABLE READ
    function automatic bit is_comment_or_blank(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#")
                return 1'b1;
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 1'b0;
        end
        return 1'b1;
    endfunction

    initial begin : read_table
        int    file;
        int    line_number;
        int    fields;
        string line;
        string extra;
        real   row_venv, row_amplitude, row_phase, row_reading;

        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the table", TABLE);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            if (is_comment_or_blank(line))
                continue;

            fields = $sscanf(line, "%f %f %f %f %s", row_venv, row_amplitude, row_phase,
                             row_reading, extra);
            if (fields != 4)
                $fatal(1, "%s:%0d: expected venv_v amplitude_v phase_deg reading_deg",
                       TABLE, line_number);
            if (rows > 0 && row_venv <= table_venv[rows-1])
                $fatal(1, "%s:%0d: venv %g V does not rise", TABLE, line_number, row_venv);
            if (rows == MAX_ROWS)
                $fatal(1, "%s:%0d: more than %0d rows", TABLE, line_number, MAX_ROWS);

            table_venv[rows]      = row_venv;
            table_amplitude[rows] = row_amplitude;
            table_phase[rows]     = row_phase;
            table_reading[rows]   = row_reading;
            rows++;
        end
        $fclose(file);

        if (rows < 2)
            $fatal(1, "%s:%0d: %0d rows, at least 2 needed", TABLE, line_number, rows);
        loaded = 1'b1;
    end

    // INTERPOLATION
    // Below and above the table the amplitude scales with venv from the end
    // row, and phase and reading hold the end row's values.
    task automatic look_up(input real x, output real amplitude, output real phase,
                           output real reading);
        int  low;
        real fraction;

        if (x <= table_venv[0]) begin
            amplitude = (x > 0.0) ? table_amplitude[0] * x / table_venv[0] : 0.0;
            phase     = table_phase[0];
            reading   = table_reading[0];
        end else if (x >= table_venv[rows-1]) begin
            amplitude = table_amplitude[rows-1] * x / table_venv[rows-1];
            phase     = table_phase[rows-1];
            reading   = table_reading[rows-1];
        end else begin
            low = 0;
            while (table_venv[low+1] < x)
                low++;
            fraction  = (x - table_venv[low]) / (table_venv[low+1] - table_venv[low]);
            amplitude = table_amplitude[low] + fraction * (table_amplitude[low+1] - table_amplitude[low]);
            phase     = table_phase[low] + fraction * (table_phase[low+1] - table_phase[low]);
            reading   = table_reading[low] + fraction * (table_reading[low+1] - table_reading[low]);
        end
    endtask

    // RF OUTPUT AND READING
    always @(drive_phase_deg or venv or en or det_en or loaded) begin : outputs
        real amplitude, phase, reading;

        if (loaded) begin
            look_up(venv, amplitude, phase, reading);
            amplitude_v = en ? amplitude : 0.0;
            phase_deg   = drive_phase_deg + phase;
            reading_deg = det_en ? reading : 0.0;
        end else begin
            amplitude_v = 0.0;
            phase_deg   = drive_phase_deg;
            reading_deg = 0.0;
        end
    end

    // DETECTOR FILTER
    // The state moves toward reading_deg, which is 0 while det_en is low, so
    // tracking and decay share one update. Hold freezes it.
    initial begin : filter
        real step_weight;

        step_weight = 1.0 - $exp(-STEP_NS / FILTER_TAU_NS);
        forever begin
            #(STEP_NS);
            if (!hold)
                filter_state = filter_state + step_weight * (reading_deg - filter_state);
        end
    end

    // TEST PIN
    assign test_hiz = ~route;
    assign test_v   = route ? VDD * filter_state / 360.0 : 0.0;

endmodule
