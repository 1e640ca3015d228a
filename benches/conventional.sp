* conventional: pa_sweep with M2 as a saturated cascode, VG2 overdriven to 1.5 V
.include $ROOT/benches/envelope_sweep.inc

* At 1.5 V, M2's overdrive at the current peak is below its drain-source drop,
* so it saturates during conduction (the post script prints both).
vvg2force vg2_force 0 1.5
rvg2force vg2_force vg2 10
.end
