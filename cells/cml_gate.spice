* Clocked CML OR gate, q = a OR b, transparent while ck is high
.subckt cml_gate a b ab bb ck ckb q qb vtail vload avdd avss

* loads
* Sized for avdd/4 at 165 uA, but the keep-alives bring the low side to about 190 uA,
* so the low load leaves triode and the gate swings about 0.9 V at tt_1v80_27C. Only
* the buffer reads it.
Xloadq q vload avdd avdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ three quarters of a buffer load
Xloadqb qb vload avdd avdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ three quarters of a buffer load

* parallel side over an always-on device
Xa qb a par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair
Xb qb b par avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair
Xon par avdd track avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evens the stacks

* series side, two stacks in opposite order
Xab q ab mid avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches parallel strength
Xbb mid bb track avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches parallel strength
Xbbtop q bb midswap avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches parallel strength
Xabbottom midswap ab track avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches parallel strength

* hold pair
Xholdq qb q hold avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop gain near 4
Xholdqb q qb hold avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop gain near 4

* clock pair
Xclock track ck tail avss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ full-swing gate
Xclockb hold ckb tail avss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ full-swing gate

* hold keep-alive
Xkeep hold vtail avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 18 uA
Xkeeptrack track vtail avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 uA

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 150 uA
.ends cml_gate
