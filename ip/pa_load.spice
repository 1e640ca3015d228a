* DC feed, shunt capacitance, series coupling and harmonic traps into 50 ohm
.subckt pa_load drain venv rfout vss

* DC feed, also the shunt arm of the high-pass match to 88 ohm at the drain. It nearly
* cancels the MIMs' share of the drain capacitance (0.80 mS left at f0, -0.41 mS at the
* low MIM corner), so the devices' own capacitance keeps the drain capacitive at every
* envelope.
xlfeed venv drain ind_q10 l=4.1n
* envelope bypass at the feed
xcenv venv vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* shunt capacitance 0.2 pF, two MIMs stacked for the drain swing
xcsh1 drain shmid sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsh2 shmid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 1 Mohm bleeds split the DC across each stack
xrsh1 drain shmid vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrsh2 shmid vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* Series coupling 2.72 pF, the series arm of the match, stacked for the drain swing.
* Seen from the drain it is 88 ohm in parallel with 0.88 pF. The low resistance holds the
* phase spread at the low MIM corner, where the drain sits nearest resonance.
xcs1 drain smid sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcs2 smid rfout sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrs1 drain smid vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrs2 smid rfout vss sky130_fd_pr__res_high_po w=0.35 l=1000

* Series traps at 2f0 and 3f0, since the high-pass match passes the harmonics. At f0
* they load RFOUT with about -184j and -245j ohm, which the match absorbs.
xlt2 rfout trap2 ind_q10 l=4n
xct2 trap2 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xlt3 rfout trap3 ind_q10 l=2n
xct3 trap3 vss sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
.ends pa_load
