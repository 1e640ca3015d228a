* two-section RC filter from the comparator's two halves, with a T-switch into the hold capacitor
.subckt det_filter rise fall hold held test vdd vss

* SUMMING RESISTORS
* 2 kohm each, so the node reads the mean of the two halves
xrr rise f1 vss sky130_fd_pr__res_high_po w=2 l=11.35
xrf fall f1 vss sky130_fd_pr__res_high_po w=2 l=11.35

* FIRST SECTION
* 4 pF against 1 kohm of the two resistors in parallel
xc1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* SECOND SECTION
* about 630 ohm into 2 pF
xr2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=0.8
xc2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* HOLD CONTROL
xph1 trk hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh1 trk hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2 hld trk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh2 hld trk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T-SWITCH
* While held, the middle node follows the buffer output, so the series switch
* next to the hold capacitor sees no voltage and passes neither the filter's
* leakage nor the charge left on the filter side at the hold instant.
xns1 f2 trk mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps1 f2 hld mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xns2 mid trk held vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2 mid hld held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xns3 mid hld test vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps3 mid trk test vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD CAPACITOR
* 5 pF
xch held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire load
cwf1 f1 vss 3f
cwmid mid vss 2f
cwheld held vss 3f
.ends det_filter
