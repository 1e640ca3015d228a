* series resistor between the signal limiter and the comparator
.subckt det_pad in out vss

* About 1.3 kohm at tt into the comparator's input gates: it delays the signal
* limiter's edges by about 17 ps (14 to 16 deg) whatever the RFOUT level, since
* the limiter's output is full swing, and so brings the comparator's operating
* phase at ss_cold down to about 198 deg, where its reading stays within 15 deg
* of its input phase. Both ladders are then driven straight from their taps,
* and the two limiters work at input levels within 10 % of each other.
xr in out vss sky130_fd_pr__res_high_po w=1 l=3

* estimated wire load
cwout out vss 1f
.ends det_pad
