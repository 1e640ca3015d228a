* envelope-scaled replica of the drive for the detector's reference limiter
.subckt det_replica ck venv en out vdd vss

* ENABLE
* CK gated by EN; the bridge holds its output low while disabled. The gate
* takes CK straight from the predriver output. The replica's own three gate
* delays and the bridge RC then put the XOR near 85 deg at tt on the
* high-pass load.
* The pull-up is doubled so that the split's load does not stretch C's rising
* edge; at 4 um the replica's duty cycle was 62 % at tt in the macro.
xpc1 c ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpc2 c en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnc1 c ck nc vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc2 nc en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PHASE SPLIT
* The inverter and the always-on pass gate have about equal delay, so the two
* halves of the transmission gate turn on together. A skew between them would
* move the rising edge with the envelope, since the NMOS half conducts at low
* envelope and the PMOS half at high envelope.
xpsa p c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnsa p c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnsb c vdd q vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsb c vss q vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVERS
* Each driver turns its switch off faster than on, so the bridge breaks before
* it makes. Up is on while CK is high.
xpgp gp p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xngp gp p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpgn gn q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xngn gn q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgd gd p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xngd gd p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HALF BRIDGE
* Switches of 30 to 70 ohm behind about 700 ohm, so each edge is one RC of
* about 70 ps into the tap of the reference limiter. The slope at the limiter
* input is then within 20 % of the RFOUT tap's at the 1.15 V envelope.
xpup venv gp sup venv sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xnup venv gn sup vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrup sup out vss sky130_fd_pr__res_high_po w=2 l=2.9
xrdn out sdn vss sky130_fd_pr__res_high_po w=2 l=2.9
xndn sdn gd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* estimated wire load
cwck ck vss 2f
cwout out vss 3f
.ends det_replica
