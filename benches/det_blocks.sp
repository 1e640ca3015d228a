* det_blocks: the detector's channels in the macro, replica feedthrough, limiter level sweep, comparator slope and edge pairing
.include $ROOT/ip/polar_pa.spice
.include $ROOT/ip/det_replica.spice
.include $ROOT/ip/det_pad.spice
.include $ROOT/ip/det_ladder.spice
.include $ROOT/ip/det_limiter.spice
.include $ROOT/ip/det_xor.spice
.include $ROOT/ip/det_filter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param f0=2.44e9

* SUPPLIES
vvss vss 0 0
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 10
* The replica and the sweep beside the macro have a supply of their own, so
* their carrier-rate current does not reach the macro's comparator.
vvdds vdd_side_src 0 {vdd}
rvdds vdd_side_src vdd_side 0.1

* MACRO WITH THE DETECTOR ON
* Both channels see the corner's own RFOUT and replica, harmonics and all:
* 0.5 V envelope until 16 ns, then 1.8 V.
xpa rfin venv vdd vddh vss rfout test en det_en hold route vg2 polar_pa
rload rfout vss 50
rtest test vss 10meg
ctest test vss 20p
vvenv venv_src 0 pwl(0 0.5 16n 0.5 18n 1.8)
rvenv venv_src venv 0.2
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
rrfin rfin_src rfin 50
ven on_src 0 {vdd}
voff off_src 0 0
* The operating point is found with the detector off, which leaves the
* comparator's inputs at a rail; detector and route rise at 1 ns.
vdet det_src 0 pwl(0 0 1n 0 1.03n {vdd})
xbufen on_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufdet det_src vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbufroute det_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2
xbufhold off_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
* estimated wire load
cwen en vss 20f
cwdet det_en vss 20f
cwhold hold vss 20f
cwroute route vss 20f

* REPLICA FEEDTHROUGH
* A second replica with VENV at 0 V, clocked by a copy of the macro's own
* predriver output. The copy is taken from the flattened node by a unity VCVS
* rather than by wiring the replica to it, because a second replica's input on
* that node moved the macro's operating phase by 0.8 deg at tt. Its enable is
* the bench's source, since its load on det_en moved the macro's comparator
* offset by 3 deg at ss_hot.
vvenvoff venv_off_src 0 0
rvenvoff venv_off_src venv_off 0.2
edrv drv_copy 0 xpa.drv 0 1
xrepoff drv_copy venv_off enall rep_off vdd_side vss det_replica
xladoff rep_off lad_off vss det_ladder

* LEVEL SWEEP
* Four pad, ladder and limiter channels from 25 ohm sines, paired into two
* comparators. Each sine steps up by 4.4 dB every 13 carrier periods, at a zero
* crossing, from period 6 to period 97 (7 dwells). The channels sit 1.1 dB
* apart, so together they cover 0.055 to 1.7 V at the pad input. A dwell
* settles for 8 periods before its last 5 are measured, because the AC-coupled
* limiter stages need about 6 periods to recover from a step. The second
* channel of each pair is inverted, which keeps its comparator near 180 deg as
* in the macro.
.param sweep_low=0.055 sweep_step_db=4.4
.func dwell(t) {min(max(floor((t*f0 - 6)/13), 0), 6)}
bsweepa sweep_source_a 0 v={sweep_low}*pow(10, {sweep_step_db}*dwell(time)/20)*sin(2*pi*f0*time)
bsweepb sweep_source_b 0 v=-{sweep_low}*pow(10, ({sweep_step_db}*dwell(time) + 1.1)/20)*sin(2*pi*f0*time)
bsweepc sweep_source_c 0 v={sweep_low}*pow(10, ({sweep_step_db}*dwell(time) + 2.2)/20)*sin(2*pi*f0*time)
bsweepd sweep_source_d 0 v=-{sweep_low}*pow(10, ({sweep_step_db}*dwell(time) + 3.3)/20)*sin(2*pi*f0*time)
rsweepa sweep_source_a sweep_pad_a 25
rsweepb sweep_source_b sweep_pad_b 25
rsweepc sweep_source_c sweep_pad_c 25
rsweepd sweep_source_d sweep_pad_d 25
xpadsa sweep_pad_a padded_a vss det_pad
xpadsb sweep_pad_b padded_b vss det_pad
xpadsc sweep_pad_c padded_c vss det_pad
xpadsd sweep_pad_d padded_d vss det_pad
xladsa padded_a sweep_input_a vss det_ladder
xladsb padded_b sweep_input_b vss det_ladder
xladsc padded_c sweep_input_c vss det_ladder
xladsd padded_d sweep_input_d vss det_ladder
xlimsa sweep_input_a sweep_output_a enall vdd_side vss det_limiter
xlimsb sweep_input_b sweep_output_b enall vdd_side vss det_limiter
xlimsc sweep_input_c sweep_output_c enall vdd_side vss det_limiter
xlimsd sweep_input_d sweep_output_d enall vdd_side vss det_limiter
xcmpsab sweep_output_a sweep_output_b riseab fallab vdd_side vss det_xor
xcmpscd sweep_output_c sweep_output_d risecd fallcd vdd_side vss det_xor

* COMPARATOR ON PHASE STEPS
* Two channels as in the macro, from 25 ohm sources of 0.8 V. The reference
* lags by 147, 153, 177, 183, 207 and 213 deg in turn, the first dwell 15.5 ns
* and the others 5 ns. The first dwell is long because the limiters settle for
* up to about 7 ns after their enable at the slow corners.
.func lag(t) {pwl(t, 0, 2.5656340, 15.5n, 2.5656340, 16n, 2.6703538, 20.5n, 2.6703538,
+ 21n, 3.0892328, 25.5n, 3.0892328, 26n, 3.1939525, 30.5n, 3.1939525, 31n, 3.6128316,
+ 35.5n, 3.6128316, 36n, 3.7175513, 1, 3.7175513)}
bsa sa 0 v=0.8*sin(2*pi*f0*time)
bsb sb 0 v=0.8*sin(2*pi*f0*time - lag(time))
rsa sa ta 25
rsb sb tb 25
xlada ta la vss det_ladder
xladb tb lb vss det_ladder
xlima la ca enall vdd vss det_limiter
xlimb lb cb enall vdd vss det_limiter
xcmp ca cb rise fall vdd vss det_xor
xflt rise fall vss held fheld vdd vss det_filter
cfheld fheld vss 20p
ven_all enall 0 pwl(0 0 1n 0 1.03n {vdd})

* EDGE PAIRING
* Four comparators at 180 deg, each behind its own pair of limiters whose
* enable rises a quarter period after the last one's.
bpa pa 0 v=0.8*sin(2*pi*f0*time)
bpb pb 0 v=-0.8*sin(2*pi*f0*time)
rpa pa pta 25
rpb pb ptb 25
xpla pta pla vss det_ladder
xplb ptb plb vss det_ladder
ven1 en1 0 pwl(0 0 2n 0 2.03n {vdd})
ven2 en2 0 pwl(0 0 {2n+0.25/f0} 0 {2.03n+0.25/f0} {vdd})
ven3 en3 0 pwl(0 0 {2n+0.5/f0} 0 {2.03n+0.5/f0} {vdd})
ven4 en4 0 pwl(0 0 {2n+0.75/f0} 0 {2.03n+0.75/f0} {vdd})
xla1 pla a1 en1 vdd vss det_limiter
xlb1 plb b1 en1 vdd vss det_limiter
xla2 pla a2 en2 vdd vss det_limiter
xlb2 plb b2 en2 vdd vss det_limiter
xla3 pla a3 en3 vdd vss det_limiter
xlb3 plb b3 en3 vdd vss det_limiter
xla4 pla a4 en4 vdd vss det_limiter
xlb4 plb b4 en4 vdd vss det_limiter
xc1 a1 b1 rise1 fall1 vdd vss det_xor
xc2 a2 b2 rise2 fall2 vdd vss det_xor
xc3 a3 b3 rise3 fall3 vdd vss det_xor
xc4 a4 b4 rise4 fall4 vdd vss det_xor
xf1 rise1 fall1 vss h1 t1 vdd vss det_filter
xf2 rise2 fall2 vss h2 t2 vdd vss det_filter
xf3 rise3 fall3 vss h3 t3 vdd vss det_filter
xf4 rise4 fall4 vss h4 t4 vdd vss det_filter
ct1 t1 vss 20p
ct2 t2 vss 20p
ct3 t3 vss 20p
ct4 t4 vss 20p

.control
set num_threads=1
save rfin_src rfout venv vdd xpa.sig xpa.ref xpa.rise xpa.fall ca cb rise fall
+ rise1 fall1 rise2 fall2 rise3 fall3 rise4 fall4 xpa.rep rep_off vdd_side
+ sweep_source_a sweep_pad_a sweep_input_a sweep_output_a
+ sweep_source_b sweep_pad_b sweep_input_b sweep_output_b
+ sweep_source_c sweep_pad_c sweep_input_c sweep_output_c
+ sweep_source_d sweep_pad_d sweep_input_d sweep_output_d
tran 2p 40n 0 5p
let sig = v(xpa.sig)
let ref = v(xpa.ref)
let macro_rise = v(xpa.rise)
let macro_fall = v(xpa.fall)
let rep = v(xpa.rep)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_blocks.dat rfin_src rfout venv vdd sig ref macro_rise macro_fall ca cb rise fall
+ rise1 fall1 rise2 fall2 rise3 fall3 rise4 fall4 rep rep_off vdd_side
+ sweep_source_a sweep_pad_a sweep_input_a sweep_output_a
+ sweep_source_b sweep_pad_b sweep_input_b sweep_output_b
+ sweep_source_c sweep_pad_c sweep_input_c sweep_output_c
+ sweep_source_d sweep_pad_d sweep_input_d sweep_output_d
.endc
.end
