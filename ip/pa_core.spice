* final driver, switch M1, cascode M2 and its triode bias
.subckt pa_core drv g1 drain vg2 vdd vddh vss

* FINAL DRIVER
* sized for about 40 ps edges into M1's 0.6 pF gate
xpd g1 drv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xnd g1 drv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* SWITCH AND CASCODE
* M1 thin oxide for low Ron; node X never exceeds VG2 - Vth2
xm1 x g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
* M2 thick oxide, held in triode by VG2 so that its resistance stays flat
xm2 drain vg2 x vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* VG2 BIAS
* Two stacked replicas put VG2 two Vth2 above the tap, 2.69 V at tt from about 25 uA.
* The stack cuts the VDDH share of VG2 from 0.7 to 0.45, which lifts VG2 at ss_hot
* and keeps node X below 1.98 V at ff_cold.
xrtop vddh vg2 vss sky130_fd_pr__res_high_po w=1 l=77
xrep1 vg2 vg2 rmid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2 rmid rmid tap vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbot tap vss vss sky130_fd_pr__res_high_po w=1 l=63

* VG2 decoupling, 27 pF MIM and 23 pF thick-oxide MOS
xcdm1 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=82 l=82
xcdm2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=82 l=82
xcdn1 vss vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=100 nf=5 ad=17.4 as=23.2 pd=122.04 ps=162.72
xcdn2 vss vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=100 nf=5 ad=17.4 as=23.2 pd=122.04 ps=162.72
xcdn3 vss vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=100 nf=5 ad=17.4 as=23.2 pd=122.04 ps=162.72
xcdn4 vss vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=100 nf=5 ad=17.4 as=23.2 pd=122.04 ps=162.72
.ends pa_core
