* CML buffer at the switch pair, y = a
.subckt cml_buffer a ab y yb vtail vload avdd avss

* triode loads
Xloady y vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA
Xloadyb yb vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA

* input pair
Xa below_yb a tail avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch on avdd/4
Xab below_y ab tail avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch on avdd/4

* output cascodes
Xcasyb yb avdd below_yb avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shields sel from the inputs
Xcasy y avdd below_y avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shields sel from the inputs

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 215 uA
.ends cml_buffer
