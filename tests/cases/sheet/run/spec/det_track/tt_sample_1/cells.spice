* The cells of bench det_track
* pa_core, extracted by Magic
.subckt pa_core drv g1 drain vg2 vdd vddh vss
.ends
* pa_load
.subckt pa_load drain venv rfout vss
.ends
