* Gasket-Steer unit current source, 8 uA
.subckt unit_source x vcs vcas avss
* 5.9 um2 of gate for 1.3% sigma at ss
Xcs cs vcs avss avss sky130_fd_pr__nfet_01v8 w=1.8 l=3.3 ad=0.52 as=0.52 pd=4.18 ps=4.18
* short cascode, same width as Mcs
Xcas x vcas cs avss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18
.ends unit_source
