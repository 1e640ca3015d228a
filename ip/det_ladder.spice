* three-pole RC low-pass in front of each detector limiter
.subckt det_ladder in out vss

* The impedance doubles from section to section, so the three poles stay near
* f0 instead of splitting. The 1 kohm input keeps RFOUT's 25 ohm and the
* replica's switches within a few per cent of each other.
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=2
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=5.2
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* The limiter's tap adds about 10 fF here, so the last MIM is small.
xr3 n2 out vss sky130_fd_pr__res_high_po w=1 l=11.4
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* estimated wire load
cwin in vss 2f
cwn1 n1 vss 1f
cwn2 n2 vss 1f
cwout out vss 1f
.ends det_ladder
