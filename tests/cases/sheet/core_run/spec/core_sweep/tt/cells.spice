* The cells of bench core_sweep
* pa_core, extracted by Magic
.subckt pa_core drv g1 drain vg2 vdd vddh vss
.ends
