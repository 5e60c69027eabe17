* flat array in the form of the extraction, one cascode a segment, shuffled order
.subckt unit_array sel_p0 sel_n0 vcs vcas outp outn avss
X7 x10 vcas net_60_6_95_5 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X1 net_48_6_78_4 vcs avss avss sky130_fd_pr__nfet_01v8 ad=0.27 pd=2.1 as=0.522 ps=4.18 w=1.8 l=3.3
X440 x0 vcas xu0_0_cs avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X3 x6 sel_n6 outn avss sky130_fd_pr__nfet_01v8 ad=1.05 pd=7.78 as=1.05 ps=7.78 w=7.5 l=0.15
X427 x1 vcas xu1_0_cs avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X777 x2 vcas xu2_0_cs avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X73 x3 vcas net_60_6_44_2 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X77 x4 vcas net_48_6_44_2 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X158 x5 vcas
+ net_42_6_55_6 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X28 x6 vcas net_66_6_49_9 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X4 x7 vcas net_42_6_72_7 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X13 x8 vcas net_36_6_67 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X21 x9 vcas net_18_6_89_8 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X0 x10 vcas net_36_6_21_4 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
X16 x11 vcas net_36_6_21_5 avss sky130_fd_pr__nfet_01v8 ad=0.558 pd=4.22 as=0.27 ps=2.1 w=1.8 l=0.5
C0 x9 avss 147f
.ends
