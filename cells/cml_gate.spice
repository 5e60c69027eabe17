* CML OR gate, y = a OR b
.subckt cml_gate a b ab bb y yb vtail vload avdd avss

* triode loads
Xloady y vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA
Xloadyb yb vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA

* parallel side over an always-on device
* Both sides are two-high under their cascodes, so the tail node stays put when
* the current changes sides. Xon is narrower than Xbb because its gate sits at
* avdd, not at the crossing level, and this width puts the trip point where rise
* and fall delays match within about 30 ps.
Xa below_yb a par avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
Xb below_yb b par avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
Xon par avdd tail avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ evens the stacks

* series side
Xab below_y ab mid avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches parallel strength
Xbb mid bb tail avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches parallel strength

* output cascodes
* Each side reaches its output through a device with its gate at avdd, so that
* no input's gate-drain capacitance sits on y or yb. At the falling clock edge
* the low register outputs jump by about 50 mV, and without the cascodes this
* lifted the high sel level by about 1 mV, which every on switch passed on to
* its xk node and so to the output.
Xcasyb yb avdd below_yb avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same drain as the inputs it replaces
Xcasy y avdd below_y avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same drain as the inputs it replaces

* cross-coupled pair
* When a and b move in opposite directions (group code 1 to 2) the gate is
* balanced for a moment and a held line would dip. The pair holds the output
* through that. Its current comes out of the main tail, so the low side still
* carries the replica's current and the swing is unchanged.
Xholdy y yb hold avss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, full switch on the swing
Xholdyb yb y hold avss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, full switch on the swing

* tails
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 135 uA
Xholdtail hold vtail avss avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 80 uA
.ends cml_gate
