* AC-coupled self-biased limiter, one per detector input
.subckt det_limiter in out en vdd vss

* TAP
* About 90 fF. A smaller tap leaves the input stage in its slope-limited range
* at the 0.5 V envelope. The bottom plate sits on the driven side.
xcin g1 in sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* ENABLE
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The input stage has a header of its own. On the shared header the later stages'
* current moved its source and closed a second loop round the self-bias break,
* positive at ff_cold. Widths are set for equal drops, so the trip points still
* move together.
xphdr1 vv1 enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=192 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
xphdr vv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* SELF-BIASED INPUT STAGE
* Low-threshold devices keep the stage in strong inversion at its trip point at
* 1.62 V and -20 C, where Vtn + |Vtp| of the standard devices exceeds the supply.
xp1 o1 g1 vv1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xn1 o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* About 4.3 kohm. The stage then works as a wideband shunt-feedback amplifier
* whose phase hardly moves between the linear and the limiting range (k of
* about 0.7 deg V at tt in det_blocks). A 100 kohm resistor gave 8.6 deg V.
xrf o1 fb vss sky130_fd_pr__res_high_po w=0.35 l=3.5
* loop-break probe pair, at zero in every bench but det_stability
vtian fb g1 dc 0 ac 0
itian vss fb dc 0 ac 0

* GAIN STAGES
* second stage matches the first's ratio, so it trips at the first's output level
xp2 o2 o1 vv vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 o3 o2 vv vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 o3 o2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The output stage drives the XOR's inverter and pass gate, about 40 fF, with
* edges short enough that the XOR reads the phase and not the edge shape.
xp4 out o3 vv vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xn4 out o3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OFF STATE
* clamps hold the stages at fixed levels while the header is off
xnclamp1 o1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp2 o2 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp3 o3 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp4 out enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cwin in vss 3f
cwg1 g1 vss 2f
cwo1 o1 vss 1f
.ends det_limiter
