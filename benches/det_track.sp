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

* ENVELOPE, 0.5 V then 1.8 V from 215 ns
vvenv venv_src 0 pwl(0 0.5 215n 0.5 217n 1.8)
rvenv venv_src venv 0.2

* RF DRIVE, 50 ohm source, about 30 ps edges
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
rrfin rfin_src rfin 50

* CONTROL PINS THROUGH KIT BUFFERS
* Detector and route are on from the operating point, as after the sequencer's
* read command. Hold from 200 to 215 ns and from 315 ns. The first reading starts
* from whichever rail the operating point leaves the XOR at, so it gets 200 ns,
* still short of the sequencer's least settle time of 320 ns.
ven en_src 0 {vdd}
vdet det_en_src 0 {vdd}
vroute route_src 0 {vdd}
vhold hold_src 0 pwl(0 0 200n 0 200.1n {vdd} 215n {vdd} 215.1n 0 315n 0 315.1n {vdd})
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
tran 2p 330n 0 5p

let xor_sig = v(xpa.sig)
let xor_ref = v(xpa.ref)
let filter = v(xpa.xfilt.f2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_track.dat rfin_src rfout venv vdd test hold xor_sig xor_ref filter
.endc
.end
