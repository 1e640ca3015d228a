* core_sweep: pa_sweep on the drawn core, the other blocks from their schematics
.include $ROOT/ip/pa_predriver.spice
.include $ROOT/ip/pa_load.spice
.include $ROOT/ip/ind_q10.spice
.include $ROOT/ip/det_replica.spice
.include $ROOT/ip/det_pad.spice
.include $ROOT/ip/det_ladder.spice
.include $ROOT/ip/det_limiter.spice
.include $ROOT/ip/det_xor.spice
.include $ROOT/ip/det_filter.spice
.include $ROOT/ip/det_buffer.spice
.include $ROOT/benches/envelope_sweep.inc
.end
