* CML buffer at the switch pair, y = a
.subckt cml_buffer a ab y yb vtail vload avdd avss

* triode loads
Xloady y vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA
Xloadyb yb vload avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ avdd/4 at 215 uA

* input pair
Xa below_yb a tail avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low Vov, off side deep off at avdd/4 and 85 C
Xab below_y ab tail avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low Vov, off side deep off at avdd/4 and 85 C

* output cascodes
Xcasyb yb avdd below_yb avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ shields sel, leaves the input pair room to saturate
Xcasy y avdd below_y avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ shields sel, leaves the input pair room to saturate

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 215 uA
.ends cml_buffer
