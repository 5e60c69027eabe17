* Clocked CML OR gate, q = a OR b, transparent while ck is high
.subckt cml_gate a b ab bb ck ckb q qb vtail vload avdd avss

* loads
Xloadq q vload avdd avdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ avdd/4 at tail plus keep-alive
Xloadqb qb vload avdd avdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ avdd/4 at tail plus keep-alive

* track half, parallel side over an always-on device
Xa qb a par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair
Xb qb b par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair
Xon par avdd track avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop, keeps the off side off at avdd/4

* track half, series side, two stacks in opposite order
Xab q ab mid avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop, keeps the off side off at avdd/4
Xbb mid bb track avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop, keeps the off side off at avdd/4
Xbbtop q bb midswap avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop, keeps the off side off at avdd/4
Xabbottom midswap ab track avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop, keeps the off side off at avdd/4

* Hold half, a copy of the track half driven by the gate's own outputs. At each clock
* edge the tail moves from one half to the other, and the nodes of the half that takes
* it fall as far as those of the half that lets go rise. The two charges cancel at the
* outputs, where a plain cross-coupled pair left a kick that the buffer passed on.
Xhold_a qb q hold_par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xa
Xhold_b qb q hold_par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xb
Xhold_on hold_par avdd hold avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xon
Xhold_ab q qb hold_mid avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xab
Xhold_bb hold_mid qb hold avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xbb
Xhold_bbtop q qb hold_midswap avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xbbtop
Xhold_abbottom hold_midswap qb hold avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of Xabbottom

* clock pair
Xclock track ck tail avss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ full-swing gate
Xclockb hold ckb tail avss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ full-swing gate

* keep-alives
* The track keep-alive is steered by the next word while the gate holds, and once
* that word differs it pulls current from the high output, so it is kept small.
Xkeep hold vtail avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 uA
Xkeeptrack track vtail avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 6 uA

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 150 uA
.ends cml_gate
