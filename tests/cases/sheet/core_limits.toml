# Hand-written test input for doc/characteristics.py.
kind = "analog"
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
name = "core_de_1v8"
about = "Core drain efficiency at 1.8 V"
figure = "core_sweep.de_1v8_pct"
min = 30
unit = "%"
