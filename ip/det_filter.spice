* two-section RC filter from the XOR to the TEST pin, with the route switch
.subckt det_filter in test route vdd vss

* FIRST SECTION
* 5 kohm and 1 pF, 5 ns; the resistor is kept well above the XOR's output resistance
xr1 in f1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xc1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SECOND SECTION
* 2 kohm into 0.5 pF plus the 2 pF TEST load, 5 ns when routed
xr2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=5
xc2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ROUTE SWITCH
xprn routen route vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrn routen route vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* At ss and 1.62 V both devices are near threshold at mid-rail, so the gate is made
* wide enough to keep its resistance near 6 kohm there (about 400 ohm at tt).
xnrt test route f2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xprt test routen f2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends det_filter
