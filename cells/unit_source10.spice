* Gasket-Steer unit current source, 2 uA
.subckt unit_source10 x vcs vcas avss
* 28 um2 of gate for 0.6% sigma at ss, near 0.3 V overdrive
Xcs cs vcs avss avss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short cascode at half the width of Mcs: its drain and gate-drain capacitance sit on xk,
* whose recovery after a switching edge sets the full-scale settling
Xcas x vcas cs avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit_source10
