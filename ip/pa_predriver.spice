* enable gate and taper ahead of the final driver
.subckt pa_predriver in en out vdd vss

* NAND2, input cap about 15 fF; wide pull-ups balance the stacked pull-down
xpa1 nand in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 nand en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1 nand in mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper, about 3.5 per stage toward the final driver
xp1 stage1 nand vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn1 stage1 nand vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xn2 out stage1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* estimated wire load
cw1 stage1 vss 5f
cw2 out vss 15f
.ends pa_predriver
