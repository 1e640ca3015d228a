* unity-gain buffer from the hold capacitor to the TEST pin, on the VDDH rail
.subckt det_buffer in out route vdd vddh vss

* ENABLE
xpen routeb route vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen routeb route vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level shifter to VDDH, no static current in either state
xlsn1 lshb route vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsn2 lsh routeb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsp1 lshb lsh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp2 lsh lshb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
* About 20 uA at tt through 115 kohm into an NMOS diode. An NMOS diode takes
* less of VDDH than a thick PMOS one, so the current spreads less over the
* corners (17 to 22 uA).
xpsw rtop lshb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb rtop nb vss sky130_fd_pr__res_high_po w=0.35 l=117
xnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 10 uA legs
xnpb pbias nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb pbias pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cascode gate biases from long narrow diodes, which leave 0.34 to 0.47 V
* across the folding sinks over the corners.
xpnc ncas pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpc pcas nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppc pcas pcas vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Thick-oxide PMOS, each body on its own source, 20 uA a side. The 25 kohm
* between the sources lowers the pair's transconductance, so a 0.27 pF
* compensation capacitor sets the loop bandwidth and the full tail current
* slews it.
xpt1 s1 pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 s2 pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=24
xpi1 f1 fbn s1 s1 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpi2 f2 in s2 s2 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* FOLDED CASCODE
* 40 uA sinks, so each branch keeps 20 uA at balance
xns1 f1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xns2 f2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnc1 gnl ncas f1 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnc2 gn ncas f2 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* The mirror is wide, so that its gate sits within about 20 mV of the output
* PMOS gate and the two branches see the same drain voltages. The input offset
* follows any difference between them.
xpm1 t1 m vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xpm2 t2 m vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xpc1 m pcas t1 vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpc2 gp pcas t2 vddh sky130_fd_pr__pfet_g5v0d10v5 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* CLASS-AB CONTROL
* Floating pair between the output gates, 10 uA each
xfn gp vbn gn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp gn vbp gp vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* An NMOS copy in the diode branch holds that branch near the output branch's
* voltages. It is wider than its current alone asks, which leaves the output
* 0.02 to 0.3 mV below the input. An output above the held node would push
* charge through the open half of the T-switch into the hold capacitor.
xfnl m vbn gnl vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* Each stack is one finger of its output device over a copy of the floating
* device, at 10 uA, so the translinear loops set the output current at about
* 12 x 10 uA.
xpsn vbn pbias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 vbn vbn x1 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1 x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 y1 y1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbp2 vbp vbp y1 vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnsp vbp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* 150 uA at rest at tt, 86 to 230 uA over the corners. The high end is at
* ff_cold, where the output PMOS sees about 2.8 V against its copy's 1 V.
xmn out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xmp out gp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* COMPENSATION
* Each 0.27 pF capacitor returns to the source of a cascode, not to an output
* gate. This moves the second pole above gm/CL of the output stage and removes
* the feedforward zero. On the gates the same loop had 66 to 69 deg at 7 to
* 12 MHz. The 1.6 kohm damps the cascode's source node.
xrzn f2 zn vss sky130_fd_pr__res_high_po w=1 l=3
xccn zn out sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xrzp t2 zp vss sky130_fd_pr__res_high_po w=1 l=3
xccp zp out sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* LOOP-BREAK PROBE
* Tian loop-break pair, at zero in every bench but det_stability (AC drive only there)
vtian out fbn dc 0 ac 0
itian vss out dc 0 ac 0

* OFF STATE
* With ROUTE low every current source is off and both output gates are held at
* their rails, so TEST is left at high impedance and VDDH carries leakage only.
xpbu pbias lsh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu m lsh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpu gp lsh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpu vbp lsh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd gn routeb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd vbn routeb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbd nb routeb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwgn gn vss 5f
cwgp gp vss 5f
cwout out vss 20f
.ends det_buffer
