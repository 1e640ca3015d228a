* det_stability: loop gains of the detector's feedback loops
.include $ROOT/ip/polar_pa.spice

* Every loop is broken by Tian's method: a zero-volt source in series at the
* break and a current source into its driven side, both inside the cell. One
* copy of each circuit runs the voltage injection and a second the current
* injection, at the operating point the closed loop sets, and the two give the
* return ratio exactly, with the loading at the break kept.

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh_src 0 {vddh}
rvddh vddh_src vddh 10
ven en 0 {vdd}
vvenv venv 0 1.15

* SIGNAL LIMITER, ON THE 50 OHM OUTPUT
xsigu rfu sigu en vdd vss det_limiter
rrfu rfu vss 50
xsign rfn sign en vdd vss det_limiter
rrfn rfn vss 50

* REFERENCE LIMITER, ON THE REPLICA WITH ITS UPPER SWITCH ON
xrepu en venv en repu vdd vss det_replica
xrefu repu refu en vdd vss det_limiter
xrepn en venv en repn vdd vss det_replica
xrefn repn refn en vdd vss det_limiter
* estimated XOR input load
csigu sigu vss 40f
csign sign vss 40f
crefu refu vss 40f
crefn refn vss 40f

* HOLD BUFFER INTO THE TESTER, INPUT AT MID-RANGE
vheld held vss {0.5*vdd}
xbufu held testu en vdd vddh vss det_buffer
rtestu testu vss 10meg
ctestu testu vss 20p
xbufn held testn en vdd vddh vss det_buffer
rtestn testn vss 10meg
ctestn testn vss 20p

.control
set num_threads=1
alter @v.xsigu.vtian[acmag]=1
alter @i.xsign.itian[acmag]=1
alter @v.xrefu.vtian[acmag]=1
alter @i.xrefn.itian[acmag]=1
alter @v.xbufu.vtian[acmag]=1
alter @i.xbufn.itian[acmag]=1
ac dec 40 1e3 1e11

let t_sig = -1/(1-1/(2*(i(v.xsigu.vtian)*v(xsign.fb) - v(xsigu.fb)*i(v.xsign.vtian)) + v(xsigu.fb) + i(v.xsign.vtian)))
let t_ref = -1/(1-1/(2*(i(v.xrefu.vtian)*v(xrefn.fb) - v(xrefu.fb)*i(v.xrefn.vtian)) + v(xrefu.fb) + i(v.xrefn.vtian)))
let t_buf = -1/(1-1/(2*(i(v.xbufu.vtian)*v(testn) - v(testu)*i(v.xbufn.vtian)) + v(testu) + i(v.xbufn.vtian)))
let sig_db = db(t_sig)
let sig_deg = 180/pi*cph(t_sig)
let ref_db = db(t_ref)
let ref_deg = 180/pi*cph(t_ref)
let buffer_db = db(t_buf)
let buffer_deg = 180/pi*cph(t_buf)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata det_stability.dat sig_db sig_deg ref_db ref_deg buffer_db buffer_deg
.endc
.end
