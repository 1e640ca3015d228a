* XOR phase comparator driving the detector filter
.subckt det_xor a b out vdd vss

* TRUE AND COMPLEMENT
* The always-on pass gates match the inverters' delay, so both polarities of
* each input switch together and no pulse is cut by a complement delay.
xpan an a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnan an a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnat a vdd at vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpat a vss at vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpbn bn b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnbn bn b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbt b vdd bt vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbt b vss bt vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* XOR AS AOI22, NOT(A.B + A'.B')
* The gate drives the filter resistor directly. Its only load is the resistor,
* so the output node is fast enough for 40 ps pulses at ss_hot, and its stack
* resistance is small against the 3 kohm that follows.
xpx1 px at vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpx2 px bt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpx3 out an px vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpx4 out bn px vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnx1 out at nx1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnx2 nx1 bt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnx3 out an nx2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnx4 nx2 bn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
cwout out vss 3f
.ends det_xor
