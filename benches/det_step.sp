* det_step: the test-pin buffer stepped up and down into the tester load
.include $ROOT/ip/det_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xbuf held test route vdd vddh vss det_buffer
* tester input
rtest test vss 10meg
ctest test vss 20p

* SUPPLIES
vvss vss 0 0
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 10

* HELD NODE
* The hold capacitor steps from 0 to 1.2 V at 10 ns and down to 0.4 V at
* 160 ns, each in 1 ns, through the filter's last resistor.
vheld held_src 0 pwl(0 0 10n 0 11n 1.2 160n 1.2 161n 0.4)
rheld held_src held 1k
cheld held vss 5p

* ROUTE THROUGH A KIT BUFFER
vroute route_src 0 {vdd}
xbufroute route_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2
* estimated wire load
cwroute route vss 20f

.control
set num_threads=1
save vdd held test vvddh#branch
tran 10p 310n 0 50p
let iddh = -i(vvddh)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_step.dat vdd held test iddh
.endc
.end
