* det_stability: return ratios of the detector's feedback loops
.include $ROOT/ip/polar_pa.spice
.include $ROOT/ip/det_filter.spice

* Every loop is broken by Tian's method at a probe pair: a zero-volt source in
* series and a zero current source into the side that drives the break. One
* copy of the circuit takes the voltage drive and a second the current drive,
* both at the operating point the closed loop sets, and the pair gives the
* return ratio with the loading at the break kept. Each loop has its own pair
* of copies, so no drive reaches another loop's reading.

* SUPPLIES
* Ideal, so that the copies do not couple through a shared source resistance.
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvenv venv 0 1.15
von on 0 {vdd}
voff off 0 0

* LIMITERS IN THE MACRO
* RF input low, so the PA is idle (M1 off, drain at VENV) and the replica's
* upper switch is on. The signal limiter's tap sits on RFOUT with the load
* network and 50 ohm; the reference limiter's on the replica.
xsigv off venv vdd vddh vss rfsigv testsigv on on off on vg2sigv polar_pa
xsigi off venv vdd vddh vss rfsigi testsigi on on off on vg2sigi polar_pa
xrefv off venv vdd vddh vss rfrefv testrefv on on off on vg2refv polar_pa
xrefi off venv vdd vddh vss rfrefi testrefi on on off on vg2refi polar_pa
rsigv rfsigv vss 50
rsigi rfsigi vss 50
rrefv rfrefv vss 50
rrefi rfrefi vss 50
* tester input
rtsigv testsigv vss 10meg
ctsigv testsigv vss 20p
rtsigi testsigi vss 10meg
ctsigi testsigi vss 20p
rtrefv testrefv vss 10meg
ctrefv testrefv vss 20p
rtrefi testrefi vss 10meg
ctrefi testrefi vss 20p

* HOLD BUFFER INTO THE TESTER
* Input at both ends of its range and at mid-range.
vlow low 0 0.41
vmid mid 0 0.82
vhigh high 0 1.22
xbuflowv low tbuflowv on vdd vddh vss det_buffer
xbuflowi low tbuflowi on vdd vddh vss det_buffer
xbufmidv mid tbufmidv on vdd vddh vss det_buffer
xbufmidi mid tbufmidi on vdd vddh vss det_buffer
xbufhighv high tbufhighv on vdd vddh vss det_buffer
xbufhighi high tbufhighi on vdd vddh vss det_buffer
rtbuflowv tbuflowv vss 10meg
ctbuflowv tbuflowv vss 20p
rtbuflowi tbuflowi vss 10meg
ctbuflowi tbuflowi vss 20p
rtbufmidv tbufmidv vss 10meg
ctbufmidv tbufmidv vss 20p
rtbufmidi tbufmidi vss 10meg
ctbufmidi tbufmidi vss 20p
rtbufhighv tbufhighv vss 10meg
ctbufhighv tbufhighv vss 20p
rtbufhighi tbufhighi vss 10meg
ctbufhighi tbufhighi vss 20p

* HOLD PATH
* While held, the middle node of the T-switch follows TEST, which closes a
* loop from the buffer output through the open switch into the held node. The
* probe pair sits between the buffer output and the filter's TEST port. The
* 1 Tohm resistor sets the held node's DC level at mid-range, since in hold
* nothing else does. Its admittance is 3 % of the hold capacitor's at 1 Hz, the
* start of the sweep, and less above.
xholdfv mid mid on heldv fholdv vdd vss det_filter
xholdbv heldv tholdv on vdd vddh vss det_buffer
vtholdv tholdv fholdv dc 0 ac 1
itholdv vss tholdv dc 0 ac 0
rlevelv heldv mid 1e12
rtholdv tholdv vss 10meg
ctholdv tholdv vss 20p
xholdfi mid mid on heldi fholdi vdd vss det_filter
xholdbi heldi tholdi on vdd vddh vss det_buffer
vtholdi tholdi fholdi dc 0 ac 0
itholdi vss tholdi dc 0 ac 1
rleveli heldi mid 1e12
rtholdi tholdi vss 10meg
ctholdi tholdi vss 20p

.control
set num_threads=1

* PROBE DRIVES
alter @v.xsigv.xlimsig.vtian[acmag]=1
alter @i.xsigi.xlimsig.itian[acmag]=1
alter @v.xrefv.xlimref.vtian[acmag]=1
alter @i.xrefi.xlimref.itian[acmag]=1
alter @v.xbuflowv.vtian[acmag]=1
alter @i.xbuflowi.itian[acmag]=1
alter @v.xbufmidv.vtian[acmag]=1
alter @i.xbufmidi.itian[acmag]=1
alter @v.xbufhighv.vtian[acmag]=1
alter @i.xbufhighi.itian[acmag]=1
ac dec 40 1 1e11

* RETURN RATIOS
* x is the driven side of the break in the voltage-drive copy (xv) and the
* current-drive copy (xi); iv and ii are the currents through the series
* source in the same copies.
define tian(xv, iv, xi, ii) -1/(1-1/(2*(iv*xi - xv*ii) + xv + ii))
let t_sig = tian(v(xsigv.xlimsig.fb), i(v.xsigv.xlimsig.vtian), v(xsigi.xlimsig.fb), i(v.xsigi.xlimsig.vtian))
let t_ref = tian(v(xrefv.xlimref.fb), i(v.xrefv.xlimref.vtian), v(xrefi.xlimref.fb), i(v.xrefi.xlimref.vtian))
let t_buflow = tian(v(tbuflowv), i(v.xbuflowv.vtian), v(tbuflowi), i(v.xbuflowi.vtian))
let t_bufmid = tian(v(tbufmidv), i(v.xbufmidv.vtian), v(tbufmidi), i(v.xbufmidi.vtian))
let t_bufhigh = tian(v(tbufhighv), i(v.xbufhighv.vtian), v(tbufhighi), i(v.xbufhighi.vtian))
let t_hold = tian(v(tholdv), i(vtholdv), v(tholdi), i(vtholdi))

let sig_db = db(t_sig)
let sig_deg = 180/pi*cph(t_sig)
let ref_db = db(t_ref)
let ref_deg = 180/pi*cph(t_ref)
let buflow_db = db(t_buflow)
let buflow_deg = 180/pi*cph(t_buflow)
let bufmid_db = db(t_bufmid)
let bufmid_deg = 180/pi*cph(t_bufmid)
let bufhigh_db = db(t_bufhigh)
let bufhigh_deg = 180/pi*cph(t_bufhigh)
let hold_db = db(t_hold)
let hold_deg = 180/pi*cph(t_hold)

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata det_stability.dat sig_db sig_deg ref_db ref_deg buflow_db buflow_deg bufmid_db bufmid_deg bufhigh_db bufhigh_deg hold_db hold_deg
.endc
.end
