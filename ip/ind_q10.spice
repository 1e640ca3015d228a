* lumped inductor with Q 10 at 2.44 GHz
.subckt ind_q10 a b l=1n
l1 a mid {l}
* series loss, also the DC resistance
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind_q10
