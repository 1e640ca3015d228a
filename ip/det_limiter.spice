* AC-coupled self-biased limiter, one per detector input
.subckt det_limiter in out en vdd vss

* TAP
* 50 fF; the tap then loads RFOUT with about 40 fF running and 18 fF off. The bottom
* plate sits on the driven side.
xcin g1 in sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* ENABLE
* minimum inverter for the header and clamp gates
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one header for all three stages so that their trip points move together; wide so
* that its drop stays small against the input stage's overdrive
xphdr vv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* SELF-BIASED INPUT STAGE
* wide for speed at its own trip point; the p/n ratio of 3 is kept in every stage
xp1 o1 g1 vv vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xn1 o1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* About 4.3 kohm. Its Miller-reduced input resistance gives a phase lead at small input
* that offsets part of the slower switching there.
xrf o1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* GAIN STAGES
* small second stage keeps the load on the input stage light
xp2 o2 o1 vv vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives an XOR input, its complement inverter and a pass gate with sharp edges
xp3 out o2 vv vdd sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xn3 out o2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OFF STATE
* minimum clamps hold every stage low while the header is off, so nothing floats or draws current
xnclamp1 o1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp2 o2 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp3 out enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cwin in vss 3f
cwg1 g1 vss 2f
cwo1 o1 vss 1f
.ends det_limiter
