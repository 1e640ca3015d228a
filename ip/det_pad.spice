* series pad in front of the RFOUT ladder
.subckt det_pad in out vss

* equal to the replica's source resistance, so both ladders are driven alike
xr in out vss sky130_fd_pr__res_high_po w=1 l=1

* estimated wire load
cwout out vss 1f
.ends det_pad
