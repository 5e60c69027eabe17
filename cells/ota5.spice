* five-transistor OTA, PMOS input pair
.subckt ota5 inp inn out vbias avdd avss

* tail, 8 uA from the bias mirror
Xtail tail vbias avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA, saturated at 0.25 V input

* Pair at L 0.3 with its well on the common source. L 0.15 has the lowest
* |Vth| but a gain near 7, too little for the replica loop, and L 0.3 still
* leaves the tail in saturation at 0.25 V common mode at ss_1v62_m40C.
Xinp mirror inp tail tail sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gain 37 at L 0.3
Xinn out inn tail tail sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gain 37 at L 0.3

* mirror load, weak inversion so out reaches 0.1 V
Xdiode mirror mirror avss avss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low Vdsat
Xout out mirror avss avss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low Vdsat
.ends ota5
