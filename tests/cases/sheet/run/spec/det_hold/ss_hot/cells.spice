* The cells of bench det_hold
* det_xor
.subckt det_xor a b hold out vdd vss
.ends
