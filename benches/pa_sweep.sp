* pa_sweep: envelope 0 and 0.5 to 1.8 V in 0.1 V steps, detector off
.include $ROOT/benches/envelope_sweep.inc
.end
