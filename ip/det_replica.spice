* envelope-scaled replica of the drive for the detector's reference channel
.subckt det_replica ck venv en out vdd vss

* ENABLE
* CK is taken straight from the predriver output and gated by EN. The bridge
* holds its output low while disabled.
xpc1 c ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpc2 c en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnc1 c ck nc vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc2 nc en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* DELAY AND TAPER
* Four inverters of taper behind the gate. They drive the phase split with
* sharp edges at 1.62 V, where the gate alone left the pass gate's output at
* 0.64 V, and their delay sets the detector's operating phase near 180 deg.
xpd1 d1 c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1 d1 c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* PHASE SPLIT
* The inverter and the always-on pass gate have about equal delay, so the two
* halves of the pull-up turn on together. A skew between them would move the
* rising edge with the envelope, since the NMOS half conducts at low envelope
* and the PMOS half at high envelope.
xpsa p d4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnsa p d4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnsb d4 vdd q vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsb d4 vss q vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVERS
* Up is on while CK is high.
xpgp gp p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xngp gp p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpgn gn q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xngn gn q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpgd gd p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xngd gd p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* HALF BRIDGE
* The switches drive the 1 kohm ladder with no series resistor, so the source
* stays near RFOUT's 25 ohm. The NMOS pull-up is a low-threshold device, so it
* carries more of the rising edge at high envelope and less of that edge moves
* from one half to the other as the envelope changes.
xpup venv gp out venv sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xnup venv gn out vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xndn out gd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* estimated wire load
cwck ck vss 2f
cwout out vss 3f
.ends det_replica
