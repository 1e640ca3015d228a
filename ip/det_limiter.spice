* AC-coupled self-biased limiter, one per detector input
.subckt det_limiter in out en vdd vss

* TAP
* About 24 fF into about 12 fF of input stage, so the ladder's last node sees
* about 8 fF. The bottom plate sits on the driven side.
xcin g1 in sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* ENABLE
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The small stages have a header of their own, so the output stages' current
* does not move their supply.
xphdr1 vv1 enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xphdr vv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* SELF-BIASED INPUT STAGE
* Low-threshold devices keep the stage in strong inversion at its trip point at
* 1.62 V and -20 C, where Vtn + |Vtp| of the standard devices exceeds the supply.
xp1 o1 g1 vv1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xrf o1 fb vss sky130_fd_pr__res_high_po w=0.35 l=20
* loop-break probe pair, at zero in every bench but det_stability
vtian fb g1 dc 0 ac 0
itian vss fb dc 0 ac 0

* GAIN STAGES
* Every stage but the fifth and the last is AC-coupled and biased at its own
* trip point through about 10 kohm. A DC-coupled chain carried the trip-point
* offsets of its stages to the output, which gave 22 to 95 % duty cycle at
* the slow corners. The low resistance keeps each stage wideband, so its phase
* hardly moves between the linear and the limiting range.
xc2 g2 o1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrf2 o2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xp2 o2 g2 vv1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

xc3 g3 o2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrf3 o3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xp3 o3 g3 vv1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 o3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

xc4 g4 o3 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrf4 o4 g4 vss sky130_fd_pr__res_high_po w=0.35 l=10
xp4 o4 g4 vv1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 o4 g4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

xp5 o5 o4 vv vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 o5 o4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

xc6 g6 o5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrf6 o6 g6 vss sky130_fd_pr__res_high_po w=0.35 l=10
xp6 o6 g6 vv vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn6 o6 g6 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT STAGE
* drives the comparator's input chain, about 40 fF
xp7 out o6 vv vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xn7 out o6 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32

* OFF STATE
* clamps hold the stages at fixed levels while the header is off
xnclamp1 o1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp2 o2 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp3 o3 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp4 o4 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp5 o5 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp6 o6 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp7 out enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cwin in vss 3f
cwg1 g1 vss 2f
cwo1 o1 vss 1f
.ends det_limiter
