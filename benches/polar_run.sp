* polar_run: whole macro with the test-mode sequencer, envelope and phase steps, one test read
.include $ROOT/ip/polar_pa.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param f0=2.44e9

xpa rfin venv vdd vddh vss rfout test en det_en hold route vg2 polar_pa
rload rfout vss 50
* tester input
rtest test vss 10meg
ctest test vss 20p

* SUPPLIES
vvss vss 0 0
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 10

* ENVELOPE
* 0.5 V until 210 ns, 1.8 V until 270 ns, then 1.0 V; after hold (670 ns) back to 1.8 V
vvenv venv_src 0 pwl(0 0.5 210n 0.5 212n 1.8 270n 1.8 272n 1.0 680n 1.0 682n 1.8)
rvenv venv_src venv 0.2

* RF DRIVE, PHASE STEPS OF +40 DEG AT 240 NS AND -70 DEG AT 300 NS
* The phase moves over 2 ns so that the drive keeps real edges. The last point
* holds the phase, because pwl() in a B source extrapolates past its end.
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time + phase_step(time))))
* radians: 40 deg = 0.6981317, -30 deg = -0.5235988
.func phase_step(t) {pwl(t, 0, 0, 240n, 0, 242n, 0.6981317, 300n, 0.6981317, 302n, -0.5235988, 1, -0.5235988)}
rrfin rfin_src rfin 50

* SERIAL PORT, SCLK 50 MHz
* Transmit (01 000000) on rising edges 30 to 170 ns, then a test read with
* settle 0 (10 000000) on 210 to 350 ns. Data change on falling edges.
vsclk sclk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vsdi sdi_src 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0)
vcsb csb_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd})
* Reset must fall after time zero: Icarus sees no edge on a level it starts with.
vrst rst_n_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 15n 0 15.1n {vdd})
rsclk sclk_src sclk 50
rsdi sdi_src sdi 50
rcsb csb_src csb 50
rrst rst_n_src rst_n 50

* SEQUENCER IN ICARUS
.model seq_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model seq_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/pa_test_seq.vvp"] delay=300p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
aseqin [sclk sdi csb rst_n] [sclk_d sdi_d csb_d rst_n_d] seq_in
aseq [sclk_d sdi_d csb_d rst_n_d] [pa_en_d det_en_d hold_d route_d] seq_vvp
aseqout [pa_en_d det_en_d hold_d route_d] [pa_en_a det_en_a hold_a route_a] seq_out

* CONTROL PINS THROUGH KIT BUFFERS
xbufen pa_en_a vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufdet det_en_a vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbufhold hold_a vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufroute route_a vss vss vdd vdd route sky130_fd_sc_hd__buf_2
* estimated wire load
cwen en vss 20f
cwdet det_en vss 20f
cwhold hold vss 20f
cwroute route vss 20f

.control
set num_threads=1
save rfin_src rfout venv vdd test en det_en hold route xpa.sig xpa.ref
tran 2p 800n 0 5p

let xor_sig = v(xpa.sig)
let xor_ref = v(xpa.ref)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata polar_run.dat rfin_src rfout venv vdd test en det_en hold route xor_sig xor_ref
.endc
.end
