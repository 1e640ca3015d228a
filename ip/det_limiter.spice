* current-mode limiter, one per detector input
.subckt det_limiter in out en vdd vss

* ENABLE
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* One res_high_po reference, about 65 uA, mirrored 4.5x into every tail. The
* loads are res_high_po too, so the swing follows VDD minus a threshold and not
* the resistor corner. Short tails keep the 2f ripple of the common source low.
xpref vref enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrref vref nb vss sky130_fd_pr__res_high_po w=0.35 l=13
xnref nb nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff nb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half a tail into one load gives the stages' output common mode
xrcm vdd vb vss sky130_fd_pr__res_high_po w=1 l=8.4
xtcm vb nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=2.25 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* INPUT
* The ladder's node drives one gate through a MIM and the other gate sees an
* equal MIM to ground, so both carry the same bias and the same transient after
* a DC step at the tap. The shunt MIMs halve the swing at the gates, so the
* first stage is still short of limiting at 0.6 V, and keep the pair's own
* capacitance a small part of the tap. The bias resistors are short, about
* 0.2 ns with the MIMs, so a step in the tap's mean is gone within a few
* periods. The lead this gives at f0 does not move with amplitude.
xcinp g1p in sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcinn g1n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcshp g1p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcshn g1n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrbp g1p vb vss sky130_fd_pr__res_high_po w=0.35 l=4
xrbn g1n vb vss sky130_fd_pr__res_high_po w=0.35 l=4

* CURRENT-MODE STAGES
* Six identical stages. About 2.4 kohm loads at 0.29 mA give 0.7 V of swing
* with the output pole near twice f0, so each stage's lag changes less
* between a sine and a limited input. The loads are 1 um wide so their mismatch
* stays below the pairs' offset.
xr1p vdd o1p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr1n vdd o1n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm1a o1n g1p t1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b o1p g1n t1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

xr2p vdd o2p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr2n vdd o2n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm2a o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Every second stage is AC-coupled, so no pair offset is amplified by more
* than two stages of DC gain. The coupling's lead at f0 falls as the signal
* before it squares up, which offsets part of the stages' lag change at the
* slow corners. A shorter time constant gives more of this but overdoes it at
* ff_cold, where R and C are low.
xc3p g3p o2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3n g3n o2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrb3p g3p vb vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xrb3n g3n vb vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xr3p vdd o3p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr3n vdd o3n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm3a o3n g3p t3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b o3p g3n t3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 t3 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

xr4p vdd o4p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr4n vdd o4n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm4a o4n o3p t4 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b o4p o3n t4 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 t4 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

xc5p g5p o4p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5n g5n o4n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrb5p g5p vb vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xrb5n g5n vb vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xr5p vdd o5p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr5n vdd o5n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm5a o5n g5p t5 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b o5p g5n t5 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 t5 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

xr6p vdd o6p vss sky130_fd_pr__res_high_po w=1 l=8.4
xr6n vdd o6n vss sky130_fd_pr__res_high_po w=1 l=8.4
xm6a o6n o5p t6 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b o6p o5n t6 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 t6 nb vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* RAIL-TO-RAIL CONVERSION
* One side of the last stage, AC-coupled into an inverter biased at its own
* trip point, so neither the stages' common mode nor the inverter's threshold
* moves the duty cycle. The inverters taper by about 1.5 to 2 so each edge
* stays sharp at ss_hot. The standard PMOS in the last one sets its trip point
* for a 50 % duty cycle into the comparator.
xcc g7 o6p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* an equal load on the other side
xcdum o6n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xph7 h7 enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xp7 x g7 h7 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn7 x g7 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xrf x fb vss sky130_fd_pr__res_high_po w=0.35 l=12
* loop-break probe pair, at zero in every bench but det_stability
vtian fb g7 dc 0 ac 0
itian vss fb dc 0 ac 0
xp8 x2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn8 x2 x vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=5.78 ps=5.78

* OUTPUT STAGE
* Drives the comparator's input chain, about 40 fF. The narrower NMOS centres
* the duty cycle, which is lowest at the cold corners and about 5 % higher at
* ss_hot.
xp9 out x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xn9 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* OFF STATE
* x is held low while the header is off, so out stays low
xnoffx x enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cwin in vss 3f
cwg1p g1p vss 1f
cwg1n g1n vss 1f
cwg7 g7 vss 1f
cwo6p o6p vss 1f
cwx x vss 1f
.ends det_limiter
