* series pad in front of the RFOUT ladder
.subckt det_pad in out vss

* About 0.7 kohm. It delays the signal ladder against the reference ladder,
* whose replica switches are only about 30 ohm, and so brings the comparator's
* operating phase at ss_cold down from 213 to about 200 deg, where its reading
* stays within 15 deg of its input phase. The two ladders then differ in gain
* by about 2 dB, which the limiters take within the limiter_channel_diff row.
xr in out vss sky130_fd_pr__res_high_po w=1 l=1

* estimated wire load
cwout out vss 1f
.ends det_pad
