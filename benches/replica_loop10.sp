Gasket-Steer 10-bit replica loop: operating point and loop gain at vload_sense
.include $ROOT/cells/bias10.spice
.include $ROOT/cells/cml_register10.spice
.include $ROOT/cells/cml_decoder10.spice

Vdd avdd 0 {vdd}

* static word 0xA5 with top lines 1 0 1 and the clock held low
Vd7 d7_src 0 {vdd}
Rd7 d7_src d7 100
Vd6 d6_src 0 0
Rd6 d6_src d6 100
Vd5 d5_src 0 {vdd}
Rd5 d5_src d5 100
Vd4 d4_src 0 0
Rd4 d4_src d4 100
Vd3 d3_src 0 0
Rd3 d3_src d3 100
Vd2 d2_src 0 {vdd}
Rd2 d2_src d2 100
Vd1 d1_src 0 0
Rd1 d1_src d1 100
Vd0 d0_src 0 {vdd}
Rd0 d0_src d0 100
Vm2 m2_src 0 {vdd}
Rm2 m2_src m2 100
Vm1 m1_src 0 0
Rm1 m1_src m1 100
Vm0 m0_src 0 {vdd}
Rm0 m0_src m0 100
Vclk clk_src 0 0
Rclk clk_src clk 100

* Tian probe: copy 1 is driven by the voltage source, copy 2 by the current
* source. Each copy keeps its own register and decoder on vload.
Iref1 avdd iref1 40u
Xbias1 iref1 vcs1 vcas1 vtail1 vtail_buffer1 vload1 sense1 avdd 0 bias10
Vprobe1 vload1 probe1 0
Vinject1 sense1 probe1 dc 0 ac 1
Iinject1 0 sense1 dc 0 ac 0
Xregister1 d7 d6 d5 d4 d3 d2 d1 d0 m2 m1 m0 clk ck_1 ckb_1 q7_1 qb7_1 q6_1 qb6_1 q5_1 qb5_1 q4_1 qb4_1 q3_1 qb3_1 q2_1 qb2_1 q1_1 qb1_1 q0_1 qb0_1 qm2_1 qbm2_1 qm1_1 qbm1_1 qm0_1 qbm0_1 vtail1 vload1 avdd 0 cml_register10
Xdecoder1 q7_1 qb7_1 q6_1 qb6_1 q5_1 qb5_1 q4_1 qb4_1 q3_1 qb3_1 q2_1 qb2_1 q1_1 qb1_1 q0_1 qb0_1 qm2_1 qbm2_1 qm1_1 qbm1_1 qm0_1 qbm0_1 ck_1 ckb_1 sel_p0_1 sel_n0_1 sel_p1_1 sel_n1_1 sel_p2_1 sel_n2_1 sel_p3_1 sel_n3_1 sel_p4_1 sel_n4_1 sel_p5_1 sel_n5_1 sel_p6_1 sel_n6_1 sel_p7_1 sel_n7_1 sel_p8_1 sel_n8_1 sel_p9_1 sel_n9_1 sel_p10_1 sel_n10_1 sel_p11_1 sel_n11_1 sel_p12_1 sel_n12_1 sel_p13_1 sel_n13_1 sel_p14_1 sel_n14_1 vtail1 vtail_buffer1 vload1 avdd 0 cml_decoder10
Cswp0_1 sel_p0_1 0 100f
Cswn0_1 sel_n0_1 0 100f
Cswp1_1 sel_p1_1 0 100f
Cswn1_1 sel_n1_1 0 100f
Cswp2_1 sel_p2_1 0 100f
Cswn2_1 sel_n2_1 0 100f
Cswp3_1 sel_p3_1 0 100f
Cswn3_1 sel_n3_1 0 100f
Cswp4_1 sel_p4_1 0 100f
Cswn4_1 sel_n4_1 0 100f
Cswp5_1 sel_p5_1 0 100f
Cswn5_1 sel_n5_1 0 100f
Cswp6_1 sel_p6_1 0 100f
Cswn6_1 sel_n6_1 0 100f
Cswp7_1 sel_p7_1 0 100f
Cswn7_1 sel_n7_1 0 100f
Cswp8_1 sel_p8_1 0 100f
Cswn8_1 sel_n8_1 0 100f
Cswp9_1 sel_p9_1 0 100f
Cswn9_1 sel_n9_1 0 100f
Cswp10_1 sel_p10_1 0 100f
Cswn10_1 sel_n10_1 0 100f
Cswp11_1 sel_p11_1 0 100f
Cswn11_1 sel_n11_1 0 100f
Cswp12_1 sel_p12_1 0 100f
Cswn12_1 sel_n12_1 0 100f
Cswp13_1 sel_p13_1 0 100f
Cswn13_1 sel_n13_1 0 100f
Cswp14_1 sel_p14_1 0 100f
Cswn14_1 sel_n14_1 0 100f

Iref2 avdd iref2 40u
Xbias2 iref2 vcs2 vcas2 vtail2 vtail_buffer2 vload2 sense2 avdd 0 bias10
Vprobe2 vload2 probe2 0
Vinject2 sense2 probe2 dc 0 ac 0
Iinject2 0 sense2 dc 0 ac 1
Xregister2 d7 d6 d5 d4 d3 d2 d1 d0 m2 m1 m0 clk ck_2 ckb_2 q7_2 qb7_2 q6_2 qb6_2 q5_2 qb5_2 q4_2 qb4_2 q3_2 qb3_2 q2_2 qb2_2 q1_2 qb1_2 q0_2 qb0_2 qm2_2 qbm2_2 qm1_2 qbm1_2 qm0_2 qbm0_2 vtail2 vload2 avdd 0 cml_register10
Xdecoder2 q7_2 qb7_2 q6_2 qb6_2 q5_2 qb5_2 q4_2 qb4_2 q3_2 qb3_2 q2_2 qb2_2 q1_2 qb1_2 q0_2 qb0_2 qm2_2 qbm2_2 qm1_2 qbm1_2 qm0_2 qbm0_2 ck_2 ckb_2 sel_p0_2 sel_n0_2 sel_p1_2 sel_n1_2 sel_p2_2 sel_n2_2 sel_p3_2 sel_n3_2 sel_p4_2 sel_n4_2 sel_p5_2 sel_n5_2 sel_p6_2 sel_n6_2 sel_p7_2 sel_n7_2 sel_p8_2 sel_n8_2 sel_p9_2 sel_n9_2 sel_p10_2 sel_n10_2 sel_p11_2 sel_n11_2 sel_p12_2 sel_n12_2 sel_p13_2 sel_n13_2 sel_p14_2 sel_n14_2 vtail2 vtail_buffer2 vload2 avdd 0 cml_decoder10
Cswp0_2 sel_p0_2 0 100f
Cswn0_2 sel_n0_2 0 100f
Cswp1_2 sel_p1_2 0 100f
Cswn1_2 sel_n1_2 0 100f
Cswp2_2 sel_p2_2 0 100f
Cswn2_2 sel_n2_2 0 100f
Cswp3_2 sel_p3_2 0 100f
Cswn3_2 sel_n3_2 0 100f
Cswp4_2 sel_p4_2 0 100f
Cswn4_2 sel_n4_2 0 100f
Cswp5_2 sel_p5_2 0 100f
Cswn5_2 sel_n5_2 0 100f
Cswp6_2 sel_p6_2 0 100f
Cswn6_2 sel_n6_2 0 100f
Cswp7_2 sel_p7_2 0 100f
Cswn7_2 sel_n7_2 0 100f
Cswp8_2 sel_p8_2 0 100f
Cswn8_2 sel_n8_2 0 100f
Cswp9_2 sel_p9_2 0 100f
Cswn9_2 sel_n9_2 0 100f
Cswp10_2 sel_p10_2 0 100f
Cswn10_2 sel_n10_2 0 100f
Cswp11_2 sel_p11_2 0 100f
Cswn11_2 sel_n11_2 0 100f
Cswp12_2 sel_p12_2 0 100f
Cswn12_2 sel_n12_2 0 100f
Cswp13_2 sel_p13_2 0 100f
Cswn13_2 sel_n13_2 0 100f
Cswp14_2 sel_p14_2 0 100f
Cswn14_2 sel_n14_2 0 100f

.control
op
let drop = v(avdd) - v(xbias1.replica)
let vthp = abs(@m.xbias1.xrload.msky130_fd_pr__pfet_01v8[vth])
let margin = v(avdd) - v(sense1) - vthp - drop
let cm = (v(xbias1.replica_shift) + v(xbias1.tap_shift)) / 2
let vl = v(vload1)
echo "vload = $&vl"
echo "replica_drop_v = $&drop"
echo "triode_margin_v = $&margin"
echo "ota_cm_v = $&cm"

ac dec 20 100 10e9
let a = i(Vprobe2)
let c = v(sense2)
let b = i(Vprobe1)
let d = v(sense1)
let t = (a*d - b*c - a) / (2*(b*c - a*d) + a - d + 1)
let tmag = mag(t)
let tphase = 180/pi * cphase(t)
meas ac crossover_hz when tmag=1 fall=1
meas ac crossover_phase_deg find tphase when tmag=1 fall=1
let pm = 180 + crossover_phase_deg
echo "phase_margin_deg = $&pm"
.endc
.end
