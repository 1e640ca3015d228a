* class-E load: DC feed, shunt capacitance, series resonator, L-match to 50 ohm
.subckt pa_load drain venv rfout vss

* DC feed at 0.732 R/omega for R = 150 ohm
xlfeed venv drain ind_q10 l=7.16n
* envelope bypass at the feed
xcenv venv vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* Shunt capacitance, 0.4 pF beside the devices. It is about twice the class-E value
* on purpose, so that the phase sits on the flat, capacitive side and moves little
* when node X's capacitance drops out of the drain at high envelope.
* Two MIMs are stacked for the 6.6 V drain swing.
xcsh1 drain shmid sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xcsh2 shmid vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
* 1 Mohm bleeds split the DC across the stack
xrsh1 drain shmid vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrsh2 shmid vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* series resonator at 2.44 GHz, loaded Q 0.8 to keep its loss near 8 %
xl0 drain s1 ind_q10 l=7.83n
xc0 s1 node150 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

* L-match 50 to 150 ohm, Q 1.41
xcm node150 vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xlm node150 rfout ind_q10 l=4.61n
.ends pa_load
