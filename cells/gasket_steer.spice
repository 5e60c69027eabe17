* Gasket-Steer top, 8-bit CML-decoded current-steering DAC
.subckt gasket_steer d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn avdd avss

xreg d7 d6 d5 d4 d3 d2 d1 d0 clk ck ckb
+ q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0
+ vtail vload avdd avss cml_register

xdec q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 ck ckb
+ sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11
+ vtail vtail_buffer vload avdd avss cml_decoder

xarray sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11
+ vcs vcas outp outn avss unit_array

* replica load gate tied to vload
xbias iref vcs vcas vtail vtail_buffer vload vload avdd avss bias

* clock spine to the twelve gates
Cck ck avss 40f $ along the decoder row
Cckb ckb avss 40f $ along the decoder row

* bias distribution
Cvtail vtail avss 150f $ to 8 masters and 12 gates
Cvtail_buffer vtail_buffer avss 100f $ to 12 buffers
Cvload vload avss 150f $ to 8 masters, 12 gates and 12 buffers
Cvcs vcs avss 40f $ bias to array edge
Cvcas vcas avss 40f $ bias to array edge

* register to decoder
Cq7 q7 avss 20f $ short bus
Cqb7 qb7 avss 20f $ short bus
Cq6 q6 avss 20f $ short bus
Cqb6 qb6 avss 20f $ short bus
Cq5 q5 avss 20f $ short bus
Cqb5 qb5 avss 20f $ short bus
Cq4 q4 avss 20f $ short bus
Cqb4 qb4 avss 20f $ short bus
Cq3 q3 avss 20f $ short bus
Cqb3 qb3 avss 20f $ short bus
Cq2 q2 avss 20f $ short bus
Cqb2 qb2 avss 20f $ short bus
Cq1 q1 avss 20f $ short bus
Cqb1 qb1 avss 20f $ short bus
Cq0 q0 avss 20f $ short bus
Cqb0 qb0 avss 20f $ short bus

* decoder to switch row
Csp0 sel_p0 avss 15f $ decoder abuts switch row
Csn0 sel_n0 avss 15f $ decoder abuts switch row
Csp1 sel_p1 avss 15f $ decoder abuts switch row
Csn1 sel_n1 avss 15f $ decoder abuts switch row
Csp2 sel_p2 avss 15f $ decoder abuts switch row
Csn2 sel_n2 avss 15f $ decoder abuts switch row
Csp3 sel_p3 avss 15f $ decoder abuts switch row
Csn3 sel_n3 avss 15f $ decoder abuts switch row
Csp4 sel_p4 avss 15f $ decoder abuts switch row
Csn4 sel_n4 avss 15f $ decoder abuts switch row
Csp5 sel_p5 avss 15f $ decoder abuts switch row
Csn5 sel_n5 avss 15f $ decoder abuts switch row
Csp6 sel_p6 avss 15f $ decoder abuts switch row
Csn6 sel_n6 avss 15f $ decoder abuts switch row
Csp7 sel_p7 avss 15f $ decoder abuts switch row
Csn7 sel_n7 avss 15f $ decoder abuts switch row
Csp8 sel_p8 avss 15f $ decoder abuts switch row
Csn8 sel_n8 avss 15f $ decoder abuts switch row
Csp9 sel_p9 avss 15f $ decoder abuts switch row
Csn9 sel_n9 avss 15f $ decoder abuts switch row
Csp10 sel_p10 avss 15f $ decoder abuts switch row
Csn10 sel_n10 avss 15f $ decoder abuts switch row
Csp11 sel_p11 avss 15f $ decoder abuts switch row
Csn11 sel_n11 avss 15f $ decoder abuts switch row

.ends gasket_steer
