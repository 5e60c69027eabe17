* Gasket-Steer 10-bit top, rotated top segments and CML-decoded current steering
.subckt gasket_steer10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk rst_n rand_en iref outp outn avdd avss

xrot clk rst_n rand_en d9 d8 m2 m1 m0 avdd avss msb_rotator

xreg d7 d6 d5 d4 d3 d2 d1 d0 m2 m1 m0 clk ck ckb
+ q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 qm2 qbm2 qm1 qbm1 qm0 qbm0
+ vtail vload avdd avss cml_register10

xdec q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 qm2 qbm2 qm1 qbm1 qm0 qbm0 ck ckb
+ sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11 sel_p12 sel_n12 sel_p13 sel_n13 sel_p14 sel_n14
+ vtail vtail_buffer vload avdd avss cml_decoder10

xarray sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11 sel_p12 sel_n12 sel_p13 sel_n13 sel_p14 sel_n14
+ vcs vcas outp outn avss unit_array10

* replica load gate tied to vload
xbias iref vcs vcas vtail vtail_buffer vload vload avdd avss bias10

* rotator to register
Cm2 m2 avss 20f $ logic abuts register
Cm1 m1 avss 20f $ logic abuts register
Cm0 m0 avss 20f $ logic abuts register

* clock spine to the fifteen gates
Cck ck avss 50f $ along the decoder row
Cckb ckb avss 50f $ along the decoder row

* bias distribution
Cvtail vtail avss 200f $ to 11 masters and 15 gates
Cvtail_buffer vtail_buffer avss 125f $ to 15 buffers
Cvload vload avss 200f $ to 11 masters, 15 gates and 15 buffers
Cvcs vcs avss 80f $ bias to array edge
Cvcas vcas avss 80f $ bias to array edge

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
Cqm2 qm2 avss 20f $ short bus
Cqbm2 qbm2 avss 20f $ short bus
Cqm1 qm1 avss 20f $ short bus
Cqbm1 qbm1 avss 20f $ short bus
Cqm0 qm0 avss 20f $ short bus
Cqbm0 qbm0 avss 20f $ short bus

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
Csp12 sel_p12 avss 15f $ decoder abuts switch row
Csn12 sel_n12 avss 15f $ decoder abuts switch row
Csp13 sel_p13 avss 15f $ decoder abuts switch row
Csn13 sel_n13 avss 15f $ decoder abuts switch row
Csp14 sel_p14 avss 15f $ decoder abuts switch row
Csn14 sel_n14 avss 15f $ decoder abuts switch row

.ends gasket_steer10
