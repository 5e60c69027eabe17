* Thermometer decoder, twelve CML gates
.subckt cml_decoder q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11 vtail vload avdd avss

* group 3, weight 64
xline9 q7 q6 qb7 qb6 sel_p9 sel_n9 vtail vload avdd avss cml_gate
xline10 q7 q7 qb7 qb7 sel_p10 sel_n10 vtail vload avdd avss cml_gate
* AND read with its outputs swapped
xline11 qb7 qb6 q7 q6 sel_n11 sel_p11 vtail vload avdd avss cml_gate

* group 2, weight 16
xline6 q5 q4 qb5 qb4 sel_p6 sel_n6 vtail vload avdd avss cml_gate
xline7 q5 q5 qb5 qb5 sel_p7 sel_n7 vtail vload avdd avss cml_gate
* AND read with its outputs swapped
xline8 qb5 qb4 q5 q4 sel_n8 sel_p8 vtail vload avdd avss cml_gate

* group 1, weight 4
xline3 q3 q2 qb3 qb2 sel_p3 sel_n3 vtail vload avdd avss cml_gate
xline4 q3 q3 qb3 qb3 sel_p4 sel_n4 vtail vload avdd avss cml_gate
* AND read with its outputs swapped
xline5 qb3 qb2 q3 q2 sel_n5 sel_p5 vtail vload avdd avss cml_gate

* group 0, weight 1
xline0 q1 q0 qb1 qb0 sel_p0 sel_n0 vtail vload avdd avss cml_gate
xline1 q1 q1 qb1 qb1 sel_p1 sel_n1 vtail vload avdd avss cml_gate
* AND read with its outputs swapped
xline2 qb1 qb0 q1 q0 sel_n2 sel_p2 vtail vload avdd avss cml_gate

* Dummy inputs even the register output loads. A grounded dummy stays
* inverted and loads more per um than a switching input, so the widths were
* set from the clock-to-q delays (within 15 ps over all 16 outputs at tt).
Xdummy_q7 avss q7 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens true and complement
Xdummy_q6a avss q6 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q6b avss q6 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb6a avss qb6 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb6b avss qb6 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q5 avss q5 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens true and complement
Xdummy_q4a avss q4 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q4b avss q4 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb4a avss qb4 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb4b avss qb4 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q3 avss q3 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens true and complement
Xdummy_q2a avss q2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q2b avss q2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb2a avss qb2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb2b avss qb2 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q1 avss q1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens true and complement
Xdummy_q0a avss q0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_q0b avss q0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb0a avss qb0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits
Xdummy_qb0b avss qb0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ evens lower and upper bits

* register to decoder routing
Cwire_q7 q7 avss 15f
Cwire_qb7 qb7 avss 15f
Cwire_q6 q6 avss 15f
Cwire_qb6 qb6 avss 15f
Cwire_q5 q5 avss 15f
Cwire_qb5 qb5 avss 15f
Cwire_q4 q4 avss 15f
Cwire_qb4 qb4 avss 15f
Cwire_q3 q3 avss 15f
Cwire_qb3 qb3 avss 15f
Cwire_q2 q2 avss 15f
Cwire_qb2 qb2 avss 15f
Cwire_q1 q1 avss 15f
Cwire_qb1 qb1 avss 15f
Cwire_q0 q0 avss 15f
Cwire_qb0 qb0 avss 15f

* gate output stubs, the switch route is in the array
Cwire_sel_p0 sel_p0 avss 10f
Cwire_sel_n0 sel_n0 avss 10f
Cwire_sel_p1 sel_p1 avss 10f
Cwire_sel_n1 sel_n1 avss 10f
Cwire_sel_p2 sel_p2 avss 10f
Cwire_sel_n2 sel_n2 avss 10f
Cwire_sel_p3 sel_p3 avss 10f
Cwire_sel_n3 sel_n3 avss 10f
Cwire_sel_p4 sel_p4 avss 10f
Cwire_sel_n4 sel_n4 avss 10f
Cwire_sel_p5 sel_p5 avss 10f
Cwire_sel_n5 sel_n5 avss 10f
Cwire_sel_p6 sel_p6 avss 10f
Cwire_sel_n6 sel_n6 avss 10f
Cwire_sel_p7 sel_p7 avss 10f
Cwire_sel_n7 sel_n7 avss 10f
Cwire_sel_p8 sel_p8 avss 10f
Cwire_sel_n8 sel_n8 avss 10f
Cwire_sel_p9 sel_p9 avss 10f
Cwire_sel_n9 sel_n9 avss 10f
Cwire_sel_p10 sel_p10 avss 10f
Cwire_sel_n10 sel_n10 avss 10f
Cwire_sel_p11 sel_p11 avss 10f
Cwire_sel_n11 sel_n11 avss 10f
.ends cml_decoder
