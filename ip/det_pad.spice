* series pad in front of the RFOUT ladder
.subckt det_pad in out vss

* About 0.7 kohm, far above the replica's switches (about 30 ohm). It delays
* the signal ladder against the reference ladder and so brings the comparator's
* operating phase at ss_cold down from 213 to about 200 deg, where its reading
* stays within 15 deg of its input phase. The ladders are then no longer driven
* alike, and the signal limiter sits lower on its curve.
xr in out vss sky130_fd_pr__res_high_po w=1 l=1

* estimated wire load
cwout out vss 1f
.ends det_pad
