* det_blocks: replica duty cycle, limiter delay against amplitude, XOR slope
.include $ROOT/ip/det_replica.spice
.include $ROOT/ip/det_limiter.spice
.include $ROOT/ip/det_xor.spice
.param f0=2.44e9

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* REPLICA AT THREE ENVELOPES, EACH INTO A LIMITER
* The clock has the edges of the predriver output (about 80 ps).
bck ck0 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
xpck ck ck0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xnck ck ck0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
cck ck vss 120f
vvenv1 venv1 0 0.5
vvenv2 venv2 0 1.15
vvenv3 venv3 0 1.8
xrep1 ck venv1 en rep1 vdd vss det_replica
xrep2 ck venv2 en rep2 vdd vss det_replica
xrep3 ck venv3 en rep3 vdd vss det_replica
xlrep1 rep1 lrep1 en vdd vss det_limiter
xlrep2 rep2 lrep2 en vdd vss det_limiter
xlrep3 rep3 lrep3 en vdd vss det_limiter

* LIMITER ON SINES OF FIVE AMPLITUDES, 50 OHM SOURCE
bsin1 sin1 0 v=0.24*sin(2*pi*f0*time)
bsin2 sin2 0 v=0.27*sin(2*pi*f0*time)
bsin3 sin3 0 v=0.4*sin(2*pi*f0*time)
bsin4 sin4 0 v=0.6*sin(2*pi*f0*time)
bsin5 sin5 0 v=1.0*sin(2*pi*f0*time)
rsin1 sin1 tap1 50
rsin2 sin2 tap2 50
rsin3 sin3 tap3 50
rsin4 sin4 tap4 50
rsin5 sin5 tap5 50
xlim1 tap1 lim1 en vdd vss det_limiter
xlim2 tap2 lim2 en vdd vss det_limiter
xlim3 tap3 lim3 en vdd vss det_limiter
xlim4 tap4 lim4 en vdd vss det_limiter
xlim5 tap5 lim5 en vdd vss det_limiter
* about the XOR's input load
clim1 lim1 vss 40f
clim2 lim2 vss 40f
clim3 lim3 vss 40f
clim4 lim4 vss 40f
clim5 lim5 vss 40f

* XOR ON A PHASE STEP OF ITS DRIVE
* Two limiters on 0.6 V sines from 50 ohm feed the XOR, as in the macro. The
* second sine lags the first by 45, 90 and 135 deg in turn (25 ns each), and
* the XOR output feeds the first filter section, 3 kohm and 0.5 pF.
.func phase_step(t) {pwl(t, 0, 0.7853982, 25n, 0.7853982, 25.5n, 1.5707963, 50n, 1.5707963, 50.5n, 2.3561945, 1, 2.3561945)}
bsa sa 0 v=0.6*sin(2*pi*f0*time)
bsb sb 0 v=0.6*sin(2*pi*f0*time - phase_step(time))
rsa sa ta 50
rsb sb tb 50
xlxa ta xa en vdd vss det_limiter
xlxb tb xb en vdd vss det_limiter
xxor xa xb xout vdd vss det_xor
xrxf xout xf vss sky130_fd_pr__res_high_po w=1 l=6.8
xcxf xf vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
save ck rep1 rep2 rep3 lrep1 lrep2 lrep3 sin1 lim1 lim2 lim3 lim4 lim5 xa xb xf vdd
tran 1p 75n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_blocks.dat ck rep1 rep2 rep3 lrep1 lrep2 lrep3 sin1 lim1 lim2 lim3 lim4 lim5 xa xb xf vdd
.endc
.end
