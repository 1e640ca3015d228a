* circuit, stimulus and record shared by pa_sweep and conventional
.include $ROOT/ip/polar_pa.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param f0=2.44e9

xpa rfin venv vdd vddh vss rfout test en det_en hold route vg2 polar_pa
rload rfout vss 50
ctest test vss 2p

* SUPPLIES
vvss vss 0 0
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 10

* ENVELOPE, 10 ns a level with 2 ns ramps
vvenv venv_src 0 pwl(0 0 10n 0 12n 0.5 20n 0.5 22n 0.6 30n 0.6 32n 0.7 40n 0.7 42n 0.8 50n 0.8
+ 52n 0.9 60n 0.9 62n 1 70n 1 72n 1.1 80n 1.1 82n 1.2 90n 1.2 92n 1.3 100n 1.3 102n 1.4
+ 110n 1.4 112n 1.5 120n 1.5 122n 1.6 130n 1.6 132n 1.7 140n 1.7 142n 1.8 150n 1.8)
rvenv venv_src venv 0.2

* RF DRIVE, 50 ohm source, about 30 ps edges
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
rrfin rfin_src rfin 50

* CONTROL PINS THROUGH KIT BUFFERS
ven en_src 0 {vdd}
vdet det_en_src 0 0
vhold hold_src 0 0
vroute route_src 0 0
xbufen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufdet det_en_src vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbufhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufroute route_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save rfin_src rfout venv vdd vddh vg2 xpa.drain xpa.xcore.x xpa.g1 vvenv#branch vvdd#branch vvddh#branch
tran 2p 150n 0 5p

let ienv = -i(vvenv)
let idd = -i(vvdd)
let iddh = -i(vvddh)
let drain = v(xpa.drain)
let x = v(xpa.xcore.x)
let g1 = v(xpa.g1)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pa_sweep.dat rfin_src rfout venv ienv vdd idd vddh iddh drain x vg2 g1
.endc
