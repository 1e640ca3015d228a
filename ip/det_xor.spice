* paired-edge phase comparator with self-timed set and reset of its state nodes
* Reading law: the mean of (rise + fall)/2 is VDD x theta / 360, theta being the lag
* of b behind a (0 to 360 deg), so the reading in degrees is V x 360 / VDD.
.subckt det_xor a b rise fall vdd vss

* INPUT A
* a and b see identical chains and identical loads. Every state-node pull
* has its own gate inverter, so one node's swing does not couple into the
* chain that times the other half's edge.
xpa1 a1 a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna1 a1 a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate inverters of the pulls
xpa1c a1c a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1c a1c a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2c a2c a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2c a2c a1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2d a2d a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2d a2d a1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3c a3c a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3c a3c a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT B
xpb1 b1 b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb1 b1 b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb4 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate inverters of the pulls
xpb1c b1c b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1c b1c b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2c b2c b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2c b2c b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2d b2d b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2d b2d b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3c b3c b2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3c b3c b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATE NODES
* Each pull is a two-device stack, opened by its input edge and closed by a
* flag node once the state node's own inverter has flipped. The pull therefore
* lasts as long as the flip needs at every corner. Fixed-width pulses were
* either longer than the 142 ps gap at ss_cold or too short to flip the node
* at ff_cold.
* qr falls on a's rising edge (nmos, stage 2) and rises on b's (pmos, stage 1).
* qf rises on a's falling edge (pmos, stage 2) and falls on b's (nmos, stage 3).
* The stage skew and the nmos/pmos difference cancel in the sum of the halves.
* dr and df are the same halves with a and b swapped, so both inputs carry
* equal loads. Their outputs go nowhere.
* a rising, qr low
xntqra qr a2c sqra vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbqra sqra zqra vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpzqra zqra a2c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzaqra zqra a2c tqra vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzbqra tqra qr0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b rising, qr high
xptqrb qr b1c sqrb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbqrb sqrb zqrb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnzqrb zqrb b1c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpzaqrb zqrb b1c tqrb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzbqrb tqrb qr0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a falling, qf high
xptqfa qf a2d sqfa vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbqfa sqfa zqfa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnzqfa zqfa a2d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpzaqfa zqfa a2d tqfa vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzbqfa tqfa qf0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b falling, qf low
xntqfb qf b3c sqfb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbqfb sqfb zqfb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpzqfb zqfb b3c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzaqfb zqfb b3c tqfb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzbqfb tqfb qf0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy halves
xntdrb dr b2c sdrb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbdrb sdrb zdrb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpzdrb zdrb b2c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzadrb zdrb b2c tdrb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzbdrb tdrb dr0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptdra dr a1c sdra vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbdra sdra zdra vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnzdra zdra a1c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpzadra zdra a1c tdra vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzbdra tdra dr0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptdfb df b2d sdfb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbdfb sdfb zdfb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnzdfb zdfb b2d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpzadfb zdfb b2d tdfb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzbdfb tdfb df0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntdfa df a3c sdfa vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbdfa sdfa zdfa vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpzdfa zdfa a3c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzadfa zdfa a3c tdfa vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnzbdfa tdfa df0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* state inverters and pull-ups
* A weak pull-up instead of a keeper leaves one DC state (q high, so rise
* low and fall high, the filter at mid-scale) while the limiters are off.
* The low state lasts at most two thirds of a period between pulls.
xpqr0 qr0 qr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnqr0 qr0 qr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwqr qr vss vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqf0 qf0 qf vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnqf0 qf0 qf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwqf qf vss vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdr0 dr0 dr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndr0 dr0 dr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwdr dr vss vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf0 df0 df vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndf0 df0 df vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwdf df vss vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
* Five inversions after qr and four after qf, which puts the two halves'
* edges about half a period apart, so most of their f0 ripple cancels.
xpqr1 qr1 qr0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnqr1 qr1 qr0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpqr2 qr2 qr1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqr2 qr2 qr1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqr3 qr3 qr2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqr3 qr3 qr2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprx rise qr3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnrx rise qr3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpqf1 qf1 qf0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnqf1 qf1 qf0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpqf2 qf2 qf1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnqf2 qf2 qf1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfx fall qf2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnfx fall qf2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpdr1 dr1 dr0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xndr1 dr1 dr0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdf1 df1 df0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xndf1 df1 df0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load
cwrise rise vss 3f
cwfall fall vss 3f
.ends det_xor
