* det_hold: reading held on the hold capacitor for 1 ms, RF off
.include $ROOT/ip/det_xor.spice
.include $ROOT/ip/det_filter.spice
.include $ROOT/ip/det_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param f0=2.44e9

xcmp a b rise fall vdd vss det_xor
xfilt rise fall hold held test vdd vss det_filter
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

* COMPARATOR INPUTS
* 180 deg apart for 740 carrier periods (303 ns), then both stop low, so the
* filter side of the T-switch moves away from the held reading.
va a 0 pulse(0 {vdd} 0 30p 30p {0.5/f0-30p} {1/f0} 740)
vb b 0 pulse(0 {vdd} {0.5/f0} 30p 30p {0.5/f0-30p} {1/f0} 740)

* CONTROL PINS THROUGH KIT BUFFERS
* Route from the start, hold at 300 ns, while the comparator still runs.
vroute route_src 0 {vdd}
vhold hold_src 0 pwl(0 0 300n 0 300.1n {vdd})
xbufhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbufroute route_src vss vss vdd vdd route sky130_fd_sc_hd__buf_2
* estimated wire load
cwhold hold vss 20f
cwroute route vss 20f

.control
set num_threads=1
save vdd test hold
tran 5p 1.1m 0 2u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_hold.dat vdd test hold
.endc
.end
