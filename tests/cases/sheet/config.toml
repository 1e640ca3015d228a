# Hand-written test input for doc/characteristics.py and doc/plot_datasheet.py.
include = "tests/cases/sheet/limits.toml"

[[spec]]
name = "node_x_peak"
about = "Node X peak"
figure = "pa_sweep.x_peak_v"
max = 1.98
unit = "V"

[[spec]]
name = "hold_droop"
about = "Held reading droop"
figure = "det_hold.droop_deg"
max = 0.3
unit = "deg"
