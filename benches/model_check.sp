* model_check: whole macro through 13 envelope dwells, detector on, for the model's table
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/polar_pa.spice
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

* ENVELOPE
* 0.5 V for 12 ns, then 8 ns a level with 2 ns ramps: table rows at 0.5, 0.7, 0.9,
* 1.1, 1.3, 1.5, 1.65 and 1.8 V, check points at 0.6, 0.8, 1.0, 1.2 and 1.4 V.
* Rising in small steps keeps each dwell's settling short.
vvenv venv_src 0 pwl(0 0.5 12n 0.5 14n 0.6 20n 0.6 22n 0.7 28n 0.7 30n 0.8 36n 0.8
+ 38n 0.9 44n 0.9 46n 1.0 52n 1.0 54n 1.1 60n 1.1 62n 1.2 68n 1.2 70n 1.3 76n 1.3
+ 78n 1.4 84n 1.4 86n 1.5 92n 1.5 94n 1.65 100n 1.65 102n 1.8 108n 1.8)
rvenv venv_src venv 0.2

* RF DRIVE, 50 ohm source, about 30 ps edges
brfin rfin_src 0 v={vdd}/2*(1+tanh(4.8*sin(2*pi*f0*time)))
rrfin rfin_src rfin 50

* CONTROL PINS THROUGH KIT BUFFERS
* The detector runs from the operating point, so both limiters toggle from the
* first dwell on.
ven en_src 0 {vdd}
vdet det_en_src 0 {vdd}
vhold hold_src 0 0
vroute route_src 0 0
xbufen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufdet det_en_src vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbufhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufroute route_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save rfin_src rfout venv vdd xpa.sig xpa.ref
tran 2p 108n 0 5p

let xor_sig = v(xpa.sig)
let xor_ref = v(xpa.ref)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_check.dat rfin_src rfout venv vdd xor_sig xor_ref
.endc
.end
