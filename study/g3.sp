* g3: drain current against Vgs of M1 and of M3 alone, for their g1 and g3 at the operating points
.param vdd=1.8

* M1 as drawn (50 fingers of 3 um), Vds 0.87 V as in the two-tone runs
Vg1 g1 0 0.8
Vd1 d1 0 0.87
X1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08

* M3: ten 5 um fingers, p-well on the source, Vds 1.4 V
Vg3 g3 0 0.8
Vd3 d3 0 1.4
X3_1 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_2 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_4 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_5 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_6 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_7 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_8 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_9 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6
X3_10 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=2.5 as=2.5 pd=6 ps=6

.control
set num_threads=1
dc Vg1 0.3 1.4 0.002
let id = -i(Vd1)
set wr_vecnames
wrdata g3_m1.txt id
reset
dc Vg3 0.3 1.6 0.002
let id = -i(Vd3)
wrdata g3_m3.txt id
echo "g3_done = 1"
.endc
.end
