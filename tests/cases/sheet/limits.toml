# Hand-written test input for doc/characteristics.py and doc/plot_datasheet.py.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20

[[spec]]
name = "pout_1v8"
about = "Output power at 1.8 V"
figure = "pa_sweep.pout_1v8_dbm"
min = 8
unit = "dBm"

[[spec]]
name = "de_0v5"
about = "Drain efficiency at 0.5 V"
figure = "pa_sweep.de_0v5_pct"
min = 12
unit = "%"

[[spec]]
name = "phase_spread"
about = "Phase spread"
figure = "pa_sweep.phase_spread_deg"
max = 10
unit = "deg"

[[spec]]
name = "amplitude_tracking"
about = "Amplitude error"
figure = "pa_sweep.amp_err_db"
max = 1.5
unit = "dB"

[[spec]]
name = "power_total"
about = "Total power"
figure = "pa_sweep.ptotal_mw"
max = 60
unit = "mW"
corners = ["tt"]
reason = "total power is specified at the typical corner only"

[[spec]]
name = "detector_tracking"
about = "Detector tracking"
figure = "det_track.track_err_deg"
max = 3
unit = "deg"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "detector_startup"
about = "Detector start-up"
figure = "det_start.startup_ns"
max = 200
unit = "ns"

[[spec]]
name = "model_phase"
about = "Model against transistors, output phase"
figure = "model_check.phase_err_deg"
max = 2
unit = "deg"

[[spec]]
name = "sequencer_bench"
about = "Sequencer bench failures"
figure = "seq_bench.failures"
max = 0
corners = ["tt"]
reason = "logic is judged by its own simulator"

[[spec]]
name = "envelope_step_settling"
about = "Envelope step settling"
figure = "polar_run.settle_ns"
max = 20
unit = "ns"
stretch = true

[[spec]]
name = "conventional_cascode_spread"
about = "Conventional cascode spread"
figure = "conventional.phase_spread_deg"
unit = "deg"
stretch = true
