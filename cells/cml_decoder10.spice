* Ten-bit thermometer decoder, fifteen clocked CML gates and their buffers
.subckt cml_decoder10 q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 qm2 qbm2 qm1 qbm1 qm0 qbm0 ck ckb sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5 sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11 sel_p12 sel_n12 sel_p13 sel_n13 sel_p14 sel_n14 vtail vtail_buffer vload avdd avss

* top group, weight 256
* The rotator has already decoded these lines. Each still passes a clocked gate, wired
* as a buffer (a = b), so that it turns on the same clock edge as every other line.
xline12 qm0 qm0 qbm0 qbm0 ck ckb line12 lineb12 vtail vload avdd avss cml_gate
xbuffer12 line12 lineb12 sel_p12 sel_n12 vtail_buffer vload avdd avss cml_buffer
xline13 qm1 qm1 qbm1 qbm1 ck ckb line13 lineb13 vtail vload avdd avss cml_gate
xbuffer13 line13 lineb13 sel_p13 sel_n13 vtail_buffer vload avdd avss cml_buffer
xline14 qm2 qm2 qbm2 qbm2 ck ckb line14 lineb14 vtail vload avdd avss cml_gate
xbuffer14 line14 lineb14 sel_p14 sel_n14 vtail_buffer vload avdd avss cml_buffer

* group 3, weight 64
xline9 q7 q6 qb7 qb6 ck ckb line9 lineb9 vtail vload avdd avss cml_gate
xbuffer9 line9 lineb9 sel_p9 sel_n9 vtail_buffer vload avdd avss cml_buffer
xline10 q7 q7 qb7 qb7 ck ckb line10 lineb10 vtail vload avdd avss cml_gate
xbuffer10 line10 lineb10 sel_p10 sel_n10 vtail_buffer vload avdd avss cml_buffer
* AND read with its outputs swapped
xline11 qb7 qb6 q7 q6 ck ckb lineb11 line11 vtail vload avdd avss cml_gate
xbuffer11 line11 lineb11 sel_p11 sel_n11 vtail_buffer vload avdd avss cml_buffer

* group 2, weight 16
xline6 q5 q4 qb5 qb4 ck ckb line6 lineb6 vtail vload avdd avss cml_gate
xbuffer6 line6 lineb6 sel_p6 sel_n6 vtail_buffer vload avdd avss cml_buffer
xline7 q5 q5 qb5 qb5 ck ckb line7 lineb7 vtail vload avdd avss cml_gate
xbuffer7 line7 lineb7 sel_p7 sel_n7 vtail_buffer vload avdd avss cml_buffer
* AND read with its outputs swapped
xline8 qb5 qb4 q5 q4 ck ckb lineb8 line8 vtail vload avdd avss cml_gate
xbuffer8 line8 lineb8 sel_p8 sel_n8 vtail_buffer vload avdd avss cml_buffer

* group 1, weight 4
xline3 q3 q2 qb3 qb2 ck ckb line3 lineb3 vtail vload avdd avss cml_gate
xbuffer3 line3 lineb3 sel_p3 sel_n3 vtail_buffer vload avdd avss cml_buffer
xline4 q3 q3 qb3 qb3 ck ckb line4 lineb4 vtail vload avdd avss cml_gate
xbuffer4 line4 lineb4 sel_p4 sel_n4 vtail_buffer vload avdd avss cml_buffer
* AND read with its outputs swapped
xline5 qb3 qb2 q3 q2 ck ckb lineb5 line5 vtail vload avdd avss cml_gate
xbuffer5 line5 lineb5 sel_p5 sel_n5 vtail_buffer vload avdd avss cml_buffer

* group 0, weight 1
xline0 q1 q0 qb1 qb0 ck ckb line0 lineb0 vtail vload avdd avss cml_gate
xbuffer0 line0 lineb0 sel_p0 sel_n0 vtail_buffer vload avdd avss cml_buffer
xline1 q1 q1 qb1 qb1 ck ckb line1 lineb1 vtail vload avdd avss cml_gate
xbuffer1 line1 lineb1 sel_p1 sel_n1 vtail_buffer vload avdd avss cml_buffer
* AND read with its outputs swapped
xline2 qb1 qb0 q1 q0 ck ckb lineb2 line2 vtail vload avdd avss cml_gate
xbuffer2 line2 lineb2 sel_p2 sel_n2 vtail_buffer vload avdd avss cml_buffer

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
Cwire_qm2 qm2 avss 15f
Cwire_qbm2 qbm2 avss 15f
Cwire_qm1 qm1 avss 15f
Cwire_qbm1 qbm1 avss 15f
Cwire_qm0 qm0 avss 15f
Cwire_qbm0 qbm0 avss 15f

* gate to buffer
Cwire_line0 line0 avss 5f
Cwire_lineb0 lineb0 avss 5f
Cwire_line1 line1 avss 5f
Cwire_lineb1 lineb1 avss 5f
Cwire_line2 line2 avss 5f
Cwire_lineb2 lineb2 avss 5f
Cwire_line3 line3 avss 5f
Cwire_lineb3 lineb3 avss 5f
Cwire_line4 line4 avss 5f
Cwire_lineb4 lineb4 avss 5f
Cwire_line5 line5 avss 5f
Cwire_lineb5 lineb5 avss 5f
Cwire_line6 line6 avss 5f
Cwire_lineb6 lineb6 avss 5f
Cwire_line7 line7 avss 5f
Cwire_lineb7 lineb7 avss 5f
Cwire_line8 line8 avss 5f
Cwire_lineb8 lineb8 avss 5f
Cwire_line9 line9 avss 5f
Cwire_lineb9 lineb9 avss 5f
Cwire_line10 line10 avss 5f
Cwire_lineb10 lineb10 avss 5f
Cwire_line11 line11 avss 5f
Cwire_lineb11 lineb11 avss 5f
Cwire_line12 line12 avss 5f
Cwire_lineb12 lineb12 avss 5f
Cwire_line13 line13 avss 5f
Cwire_lineb13 lineb13 avss 5f
Cwire_line14 line14 avss 5f
Cwire_lineb14 lineb14 avss 5f

* buffer output stubs, the switch route is in the array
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
Cwire_sel_p12 sel_p12 avss 10f
Cwire_sel_n12 sel_n12 avss 10f
Cwire_sel_p13 sel_p13 avss 10f
Cwire_sel_n13 sel_n13 avss 10f
Cwire_sel_p14 sel_p14 avss 10f
Cwire_sel_n14 sel_n14 avss 10f
.ends cml_decoder10
