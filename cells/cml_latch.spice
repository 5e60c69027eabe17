* CML D latch, transparent while ck is high
.subckt cml_latch d db ck ckb q qb vtail vload avdd avss params: size=1
* size 1 is the 100 uA master

* triode loads
Xloadq q vload avdd avdd sky130_fd_pr__pfet_01v8 w={2.35*size} l=0.15 ad={2.35*size*0.29} as={2.35*size*0.29} pd={2*(2.35*size+0.29)} ps={2*(2.35*size+0.29)} $ avdd/4 at tail plus keep-alive
Xloadqb qb vload avdd avdd sky130_fd_pr__pfet_01v8 w={2.35*size} l=0.15 ad={2.35*size*0.29} as={2.35*size*0.29} pd={2*(2.35*size+0.29)} ps={2*(2.35*size+0.29)} $ avdd/4 at tail plus keep-alive

* track pair
Xtrackd qb d track avss sky130_fd_pr__nfet_01v8 w={3*size} l=0.15 ad={3*size*0.29} as={3*size*0.29} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)} $ full switch on avdd/4
Xtrackdb q db track avss sky130_fd_pr__nfet_01v8 w={3*size} l=0.15 ad={3*size*0.29} as={3*size*0.29} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)} $ full switch on avdd/4

* hold pair, cross-coupled
Xholdq qb q hold avss sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ loop gain near 4
Xholdqb q qb hold avss sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={2*size*0.29} as={2*size*0.29} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)} $ loop gain near 4

* clock pair, full-swing gates
Xclock track ck tail avss sky130_fd_pr__nfet_01v8 w={1.5*size} l=0.15 ad={1.5*size*0.29} as={1.5*size*0.29} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)} $ small nodes, less handover charge
Xclockb hold ckb tail avss sky130_fd_pr__nfet_01v8 w={1.5*size} l=0.15 ad={1.5*size*0.29} as={1.5*size*0.29} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)} $ small nodes, less handover charge

* hold keep-alive
* The hold pair's source floats up while the latch tracks, and pulling it back
* down at the handover borrowed the tail current and kicked the outputs. A
* small steady sink keeps it near its operating point.
Xkeep hold vtail avss avss sky130_fd_pr__nfet_01v8 w={1*size} l=1 ad={1*size*0.29} as={1*size*0.29} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)} $ 12 uA per size

* tail
Xtail tail vtail avss avss sky130_fd_pr__nfet_01v8 w={8*size} l=1 ad={8*size*0.29} as={8*size*0.29} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)} $ 100 uA per size
.ends cml_latch
