* XOR phase comparator with a tri-state output for hold
.subckt det_xor a b hold out vdd vss

* COMPLEMENTS
* strong enough to drive the pass gates, whose sources they also are
xpan an a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnan an a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn bn b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbn bn b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, hold is static during a reading
xphn holdn hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhn holdn hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* XNOR, B OR ITS COMPLEMENT SELECTED BY A
* A pass-gate selector avoids the gate-level XOR's shortening of one of the two
* pulses by the complement delay.
xnsel1 xnor a b vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsel1 xnor an b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsel2 xnor an bn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsel2 xnor a bn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TRI-STATE OUTPUT
* Data devices sit next to OUT so that hold edges do not couple into the filter.
* Pull-up and pull-down are sized for about equal resistance, well below the 5 kohm
* filter resistor, because any difference bends the reading away from 90 deg.
xpod out xnor sph vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpoh sph hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnod out xnor snh vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnoh snh holdn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load
cwout out vss 2f
.ends det_xor
