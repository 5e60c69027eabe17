* CML OR gate, y = a OR b
.subckt cml_gate a b ab bb y yb vtail vload avdd avss

* triode loads
Xloady y vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 200 uA
Xloadyb yb vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 200 uA

* parallel side
Xa yb a tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
Xb yb b tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair

* series side, twice as wide to trip at the centre
Xab y ab mid avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches parallel strength
Xbb mid bb tail avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches parallel strength

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 200 uA
.ends cml_gate
