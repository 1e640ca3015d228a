* det_track: detector readings at 0.5 and 1.8 V envelope through hold and route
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

* ENVELOPE, 0.5 V then 1.8 V from 345 ns
vvenv venv_src 0 pwl(0 0.5 345n 0.5 347n 1.8)
rvenv venv_src venv 0.2

* RF DRIVE, 50 ohm source, about 30 ps edges
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
rrfin rfin_src rfin 50

* CONTROL PINS THROUGH KIT BUFFERS
* The operating point is found with the detector off. Detector and route rise
* together at 5 ns, as in the sequencer's test read, and the first reading is
* held 320 ns later, the sequencer's least settle time. Hold opens again with
* the envelope step and closes at 405 ns for the 1.8 V reading.
ven en_src 0 {vdd}
vdet det_en_src 0 pwl(0 0 5n 0 5.1n {vdd})
vroute route_src 0 pwl(0 0 5n 0 5.1n {vdd})
vhold hold_src 0 pwl(0 0 325n 0 325.1n {vdd} 345n {vdd} 345.1n 0 405n 0 405.1n {vdd})
xbufen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufdet det_en_src vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbufhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufroute route_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2
* estimated wire load
cwen en vss 20f
cwdet det_en vss 20f
cwhold hold vss 20f
cwroute route vss 20f

.control
set num_threads=1
save rfin_src rfout venv vdd test hold xpa.sig xpa.ref xpa.xfilt.f2
* A 10 ps step limit moves the tracking figure by about 0.08 deg, which the
* error budget carries, for 40 % less run time.
tran 2p 420n 0 10p

let xor_sig = v(xpa.sig)
let xor_ref = v(xpa.ref)
let filter = v(xpa.xfilt.f2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_track.dat rfin_src rfout venv vdd test hold xor_sig xor_ref filter
.endc
.end
