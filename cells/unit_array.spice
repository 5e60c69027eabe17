* Gasket-Steer unit array, 12 segments of 1, 4, 16 and 64 units
.subckt unit_array sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11
+ vcs vcas outp outn avss

* The 1- and 4-unit switches are wider than their weight because narrow
* devices have a higher threshold. This keeps every xk within a few mV.
* Dummies sit in inversion with drain and source on avss, sized so that
* every sel net takes the same charge over a full swing as a 64-unit one.

* segment 0, 1 unit
Xsp0 outp sel_p0 x0 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xsn0 outn sel_n0 x0 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xdp0 avss sel_p0 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
Xdn0 avss sel_n0 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
xu0_0 x0 vcs vcas avss unit_source

* segment 1, 1 unit
Xsp1 outp sel_p1 x1 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xsn1 outn sel_n1 x1 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xdp1 avss sel_p1 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
Xdn1 avss sel_n1 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
xu1_0 x1 vcs vcas avss unit_source

* segment 2, 1 unit
Xsp2 outp sel_p2 x2 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xsn2 outn sel_n2 x2 avss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ xk matched to 64-unit
Xdp2 avss sel_p2 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
Xdn2 avss sel_n2 avss avss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ evens sel charge
xu2_0 x2 vcs vcas avss unit_source

* segment 3, 4 units
Xsp3 outp sel_p3 x3 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xsn3 outn sel_n3 x3 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xdp3 avss sel_p3 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
Xdn3 avss sel_n3 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
xu3_0 x3 vcs vcas avss unit_source
xu3_1 x3 vcs vcas avss unit_source
xu3_2 x3 vcs vcas avss unit_source
xu3_3 x3 vcs vcas avss unit_source

* segment 4, 4 units
Xsp4 outp sel_p4 x4 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xsn4 outn sel_n4 x4 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xdp4 avss sel_p4 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
Xdn4 avss sel_n4 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
xu4_0 x4 vcs vcas avss unit_source
xu4_1 x4 vcs vcas avss unit_source
xu4_2 x4 vcs vcas avss unit_source
xu4_3 x4 vcs vcas avss unit_source

* segment 5, 4 units
Xsp5 outp sel_p5 x5 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xsn5 outn sel_n5 x5 avss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ xk matched to 64-unit
Xdp5 avss sel_p5 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
Xdn5 avss sel_n5 avss avss sky130_fd_pr__nfet_01v8 w=36.3 l=0.15 ad=10.527 as=10.527 pd=73.18 ps=73.18 $ evens sel charge
xu5_0 x5 vcs vcas avss unit_source
xu5_1 x5 vcs vcas avss unit_source
xu5_2 x5 vcs vcas avss unit_source
xu5_3 x5 vcs vcas avss unit_source

* segment 6, 16 units
Xsp6 outp sel_p6 x6 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xsn6 outn sel_n6 x6 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xdp6 avss sel_p6 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
Xdn6 avss sel_n6 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
xu6_0 x6 vcs vcas avss unit_source
xu6_1 x6 vcs vcas avss unit_source
xu6_2 x6 vcs vcas avss unit_source
xu6_3 x6 vcs vcas avss unit_source
xu6_4 x6 vcs vcas avss unit_source
xu6_5 x6 vcs vcas avss unit_source
xu6_6 x6 vcs vcas avss unit_source
xu6_7 x6 vcs vcas avss unit_source
xu6_8 x6 vcs vcas avss unit_source
xu6_9 x6 vcs vcas avss unit_source
xu6_10 x6 vcs vcas avss unit_source
xu6_11 x6 vcs vcas avss unit_source
xu6_12 x6 vcs vcas avss unit_source
xu6_13 x6 vcs vcas avss unit_source
xu6_14 x6 vcs vcas avss unit_source
xu6_15 x6 vcs vcas avss unit_source

* segment 7, 16 units
Xsp7 outp sel_p7 x7 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xsn7 outn sel_n7 x7 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xdp7 avss sel_p7 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
Xdn7 avss sel_n7 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
xu7_0 x7 vcs vcas avss unit_source
xu7_1 x7 vcs vcas avss unit_source
xu7_2 x7 vcs vcas avss unit_source
xu7_3 x7 vcs vcas avss unit_source
xu7_4 x7 vcs vcas avss unit_source
xu7_5 x7 vcs vcas avss unit_source
xu7_6 x7 vcs vcas avss unit_source
xu7_7 x7 vcs vcas avss unit_source
xu7_8 x7 vcs vcas avss unit_source
xu7_9 x7 vcs vcas avss unit_source
xu7_10 x7 vcs vcas avss unit_source
xu7_11 x7 vcs vcas avss unit_source
xu7_12 x7 vcs vcas avss unit_source
xu7_13 x7 vcs vcas avss unit_source
xu7_14 x7 vcs vcas avss unit_source
xu7_15 x7 vcs vcas avss unit_source

* segment 8, 16 units
Xsp8 outp sel_p8 x8 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xsn8 outn sel_n8 x8 avss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 V overdrive
Xdp8 avss sel_p8 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
Xdn8 avss sel_n8 avss avss sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ evens sel charge
xu8_0 x8 vcs vcas avss unit_source
xu8_1 x8 vcs vcas avss unit_source
xu8_2 x8 vcs vcas avss unit_source
xu8_3 x8 vcs vcas avss unit_source
xu8_4 x8 vcs vcas avss unit_source
xu8_5 x8 vcs vcas avss unit_source
xu8_6 x8 vcs vcas avss unit_source
xu8_7 x8 vcs vcas avss unit_source
xu8_8 x8 vcs vcas avss unit_source
xu8_9 x8 vcs vcas avss unit_source
xu8_10 x8 vcs vcas avss unit_source
xu8_11 x8 vcs vcas avss unit_source
xu8_12 x8 vcs vcas avss unit_source
xu8_13 x8 vcs vcas avss unit_source
xu8_14 x8 vcs vcas avss unit_source
xu8_15 x8 vcs vcas avss unit_source

* segment 9, 64 units
Xsp9 outp sel_p9 x9 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
Xsn9 outn sel_n9 x9 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
xu9_0 x9 vcs vcas avss unit_source
xu9_1 x9 vcs vcas avss unit_source
xu9_2 x9 vcs vcas avss unit_source
xu9_3 x9 vcs vcas avss unit_source
xu9_4 x9 vcs vcas avss unit_source
xu9_5 x9 vcs vcas avss unit_source
xu9_6 x9 vcs vcas avss unit_source
xu9_7 x9 vcs vcas avss unit_source
xu9_8 x9 vcs vcas avss unit_source
xu9_9 x9 vcs vcas avss unit_source
xu9_10 x9 vcs vcas avss unit_source
xu9_11 x9 vcs vcas avss unit_source
xu9_12 x9 vcs vcas avss unit_source
xu9_13 x9 vcs vcas avss unit_source
xu9_14 x9 vcs vcas avss unit_source
xu9_15 x9 vcs vcas avss unit_source
xu9_16 x9 vcs vcas avss unit_source
xu9_17 x9 vcs vcas avss unit_source
xu9_18 x9 vcs vcas avss unit_source
xu9_19 x9 vcs vcas avss unit_source
xu9_20 x9 vcs vcas avss unit_source
xu9_21 x9 vcs vcas avss unit_source
xu9_22 x9 vcs vcas avss unit_source
xu9_23 x9 vcs vcas avss unit_source
xu9_24 x9 vcs vcas avss unit_source
xu9_25 x9 vcs vcas avss unit_source
xu9_26 x9 vcs vcas avss unit_source
xu9_27 x9 vcs vcas avss unit_source
xu9_28 x9 vcs vcas avss unit_source
xu9_29 x9 vcs vcas avss unit_source
xu9_30 x9 vcs vcas avss unit_source
xu9_31 x9 vcs vcas avss unit_source
xu9_32 x9 vcs vcas avss unit_source
xu9_33 x9 vcs vcas avss unit_source
xu9_34 x9 vcs vcas avss unit_source
xu9_35 x9 vcs vcas avss unit_source
xu9_36 x9 vcs vcas avss unit_source
xu9_37 x9 vcs vcas avss unit_source
xu9_38 x9 vcs vcas avss unit_source
xu9_39 x9 vcs vcas avss unit_source
xu9_40 x9 vcs vcas avss unit_source
xu9_41 x9 vcs vcas avss unit_source
xu9_42 x9 vcs vcas avss unit_source
xu9_43 x9 vcs vcas avss unit_source
xu9_44 x9 vcs vcas avss unit_source
xu9_45 x9 vcs vcas avss unit_source
xu9_46 x9 vcs vcas avss unit_source
xu9_47 x9 vcs vcas avss unit_source
xu9_48 x9 vcs vcas avss unit_source
xu9_49 x9 vcs vcas avss unit_source
xu9_50 x9 vcs vcas avss unit_source
xu9_51 x9 vcs vcas avss unit_source
xu9_52 x9 vcs vcas avss unit_source
xu9_53 x9 vcs vcas avss unit_source
xu9_54 x9 vcs vcas avss unit_source
xu9_55 x9 vcs vcas avss unit_source
xu9_56 x9 vcs vcas avss unit_source
xu9_57 x9 vcs vcas avss unit_source
xu9_58 x9 vcs vcas avss unit_source
xu9_59 x9 vcs vcas avss unit_source
xu9_60 x9 vcs vcas avss unit_source
xu9_61 x9 vcs vcas avss unit_source
xu9_62 x9 vcs vcas avss unit_source
xu9_63 x9 vcs vcas avss unit_source

* segment 10, 64 units
Xsp10 outp sel_p10 x10 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
Xsn10 outn sel_n10 x10 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
xu10_0 x10 vcs vcas avss unit_source
xu10_1 x10 vcs vcas avss unit_source
xu10_2 x10 vcs vcas avss unit_source
xu10_3 x10 vcs vcas avss unit_source
xu10_4 x10 vcs vcas avss unit_source
xu10_5 x10 vcs vcas avss unit_source
xu10_6 x10 vcs vcas avss unit_source
xu10_7 x10 vcs vcas avss unit_source
xu10_8 x10 vcs vcas avss unit_source
xu10_9 x10 vcs vcas avss unit_source
xu10_10 x10 vcs vcas avss unit_source
xu10_11 x10 vcs vcas avss unit_source
xu10_12 x10 vcs vcas avss unit_source
xu10_13 x10 vcs vcas avss unit_source
xu10_14 x10 vcs vcas avss unit_source
xu10_15 x10 vcs vcas avss unit_source
xu10_16 x10 vcs vcas avss unit_source
xu10_17 x10 vcs vcas avss unit_source
xu10_18 x10 vcs vcas avss unit_source
xu10_19 x10 vcs vcas avss unit_source
xu10_20 x10 vcs vcas avss unit_source
xu10_21 x10 vcs vcas avss unit_source
xu10_22 x10 vcs vcas avss unit_source
xu10_23 x10 vcs vcas avss unit_source
xu10_24 x10 vcs vcas avss unit_source
xu10_25 x10 vcs vcas avss unit_source
xu10_26 x10 vcs vcas avss unit_source
xu10_27 x10 vcs vcas avss unit_source
xu10_28 x10 vcs vcas avss unit_source
xu10_29 x10 vcs vcas avss unit_source
xu10_30 x10 vcs vcas avss unit_source
xu10_31 x10 vcs vcas avss unit_source
xu10_32 x10 vcs vcas avss unit_source
xu10_33 x10 vcs vcas avss unit_source
xu10_34 x10 vcs vcas avss unit_source
xu10_35 x10 vcs vcas avss unit_source
xu10_36 x10 vcs vcas avss unit_source
xu10_37 x10 vcs vcas avss unit_source
xu10_38 x10 vcs vcas avss unit_source
xu10_39 x10 vcs vcas avss unit_source
xu10_40 x10 vcs vcas avss unit_source
xu10_41 x10 vcs vcas avss unit_source
xu10_42 x10 vcs vcas avss unit_source
xu10_43 x10 vcs vcas avss unit_source
xu10_44 x10 vcs vcas avss unit_source
xu10_45 x10 vcs vcas avss unit_source
xu10_46 x10 vcs vcas avss unit_source
xu10_47 x10 vcs vcas avss unit_source
xu10_48 x10 vcs vcas avss unit_source
xu10_49 x10 vcs vcas avss unit_source
xu10_50 x10 vcs vcas avss unit_source
xu10_51 x10 vcs vcas avss unit_source
xu10_52 x10 vcs vcas avss unit_source
xu10_53 x10 vcs vcas avss unit_source
xu10_54 x10 vcs vcas avss unit_source
xu10_55 x10 vcs vcas avss unit_source
xu10_56 x10 vcs vcas avss unit_source
xu10_57 x10 vcs vcas avss unit_source
xu10_58 x10 vcs vcas avss unit_source
xu10_59 x10 vcs vcas avss unit_source
xu10_60 x10 vcs vcas avss unit_source
xu10_61 x10 vcs vcas avss unit_source
xu10_62 x10 vcs vcas avss unit_source
xu10_63 x10 vcs vcas avss unit_source

* segment 11, 64 units
Xsp11 outp sel_p11 x11 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
Xsn11 outn sel_n11 x11 avss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.1 V overdrive
xu11_0 x11 vcs vcas avss unit_source
xu11_1 x11 vcs vcas avss unit_source
xu11_2 x11 vcs vcas avss unit_source
xu11_3 x11 vcs vcas avss unit_source
xu11_4 x11 vcs vcas avss unit_source
xu11_5 x11 vcs vcas avss unit_source
xu11_6 x11 vcs vcas avss unit_source
xu11_7 x11 vcs vcas avss unit_source
xu11_8 x11 vcs vcas avss unit_source
xu11_9 x11 vcs vcas avss unit_source
xu11_10 x11 vcs vcas avss unit_source
xu11_11 x11 vcs vcas avss unit_source
xu11_12 x11 vcs vcas avss unit_source
xu11_13 x11 vcs vcas avss unit_source
xu11_14 x11 vcs vcas avss unit_source
xu11_15 x11 vcs vcas avss unit_source
xu11_16 x11 vcs vcas avss unit_source
xu11_17 x11 vcs vcas avss unit_source
xu11_18 x11 vcs vcas avss unit_source
xu11_19 x11 vcs vcas avss unit_source
xu11_20 x11 vcs vcas avss unit_source
xu11_21 x11 vcs vcas avss unit_source
xu11_22 x11 vcs vcas avss unit_source
xu11_23 x11 vcs vcas avss unit_source
xu11_24 x11 vcs vcas avss unit_source
xu11_25 x11 vcs vcas avss unit_source
xu11_26 x11 vcs vcas avss unit_source
xu11_27 x11 vcs vcas avss unit_source
xu11_28 x11 vcs vcas avss unit_source
xu11_29 x11 vcs vcas avss unit_source
xu11_30 x11 vcs vcas avss unit_source
xu11_31 x11 vcs vcas avss unit_source
xu11_32 x11 vcs vcas avss unit_source
xu11_33 x11 vcs vcas avss unit_source
xu11_34 x11 vcs vcas avss unit_source
xu11_35 x11 vcs vcas avss unit_source
xu11_36 x11 vcs vcas avss unit_source
xu11_37 x11 vcs vcas avss unit_source
xu11_38 x11 vcs vcas avss unit_source
xu11_39 x11 vcs vcas avss unit_source
xu11_40 x11 vcs vcas avss unit_source
xu11_41 x11 vcs vcas avss unit_source
xu11_42 x11 vcs vcas avss unit_source
xu11_43 x11 vcs vcas avss unit_source
xu11_44 x11 vcs vcas avss unit_source
xu11_45 x11 vcs vcas avss unit_source
xu11_46 x11 vcs vcas avss unit_source
xu11_47 x11 vcs vcas avss unit_source
xu11_48 x11 vcs vcas avss unit_source
xu11_49 x11 vcs vcas avss unit_source
xu11_50 x11 vcs vcas avss unit_source
xu11_51 x11 vcs vcas avss unit_source
xu11_52 x11 vcs vcas avss unit_source
xu11_53 x11 vcs vcas avss unit_source
xu11_54 x11 vcs vcas avss unit_source
xu11_55 x11 vcs vcas avss unit_source
xu11_56 x11 vcs vcas avss unit_source
xu11_57 x11 vcs vcas avss unit_source
xu11_58 x11 vcs vcas avss unit_source
xu11_59 x11 vcs vcas avss unit_source
xu11_60 x11 vcs vcas avss unit_source
xu11_61 x11 vcs vcas avss unit_source
xu11_62 x11 vcs vcas avss unit_source
xu11_63 x11 vcs vcas avss unit_source

.ends unit_array
