* polar class-E PA macro, top level
.subckt polar_pa rfin venv vdd vddh vss rfout test en det_en hold route vg2

* POWER PATH
xpre rfin en drv vdd vss pa_predriver
xcore drv g1 drain vg2 vdd vddh vss pa_core
xload drain venv rfout vss pa_load

* TEST-MODE DETECTOR
xrep drv venv det_en rep vdd vss det_replica
xpad rfout padded vss det_pad
xladsig padded sigtap vss det_ladder
xladref rep reftap vss det_ladder
xlimsig sigtap sig det_en vdd vss det_limiter
xlimref reftap ref det_en vdd vss det_limiter
xxor sig ref rise fall vdd vss det_xor
xfilt rise fall hold held test vdd vss det_filter
xbuf held test route vdd vddh vss det_buffer
.ends polar_pa
