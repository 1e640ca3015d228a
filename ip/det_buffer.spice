* unity-gain buffer from the hold capacitor to the TEST pin, on the VDDH rail
.subckt det_buffer in out route vdd vddh vss

* ENABLE
xpen routeb route vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen routeb route vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* About 20 uA from a res_high_po; with ROUTE low it carries nothing and every
* mirror of pbias turns off, which leaves the output floating.
xpb pbias pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb pbias nsw vss sky130_fd_pr__res_high_po w=0.35 l=85
xnsw nsw route vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* Thick-oxide PMOS with each body on its own source, so the pair follows inputs
* down to 0.41 V and up to 1.22 V with VDDH at 3.0 V. The resistor between the
* sources lowers the first stage's transconductance, so a small Miller capacitor
* sets the loop bandwidth and the slew rate stays high.
xpt1 s1 pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 s2 pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=8
xpi1 d1 fbn s1 s1 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpi2 n1 in s2 s2 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnm1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2 n1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* same current density as the mirror, so the pair is balanced at zero input
xno out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpo out pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* COMPENSATION
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=4
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LOOP-BREAK PROBE
* Tian loop-break pair, at zero in every bench but det_stability (AC drive only there)
vtian out fbn dc 0 ac 0
itian vss out dc 0 ac 0

* OFF STATE
xnoff n1 routeb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwn1 n1 vss 5f
cwout out vss 20f
.ends det_buffer
