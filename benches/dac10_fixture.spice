* Gasket-Steer 10-bit whole DAC with its loads and 100 ohm input drive, shared by the 10-bit benches
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the routed rotator with the wire capacitance of its extraction, from make flow
.include $ROOT/build/flow/msb_rotator.spice
.include $ROOT/cells/cml_register10.spice
.include $ROOT/cells/cml_decoder10.spice
.include $ROOT/cells/bias10.spice
.include $ROOT/cells/gasket_steer10.spice

xdut in9 in8 in7 in6 in5 in4 in3 in2 in1 in0 clkin rst_n rand_en iref outp outn avdd 0 gasket_steer10

* loads
rloadp avdd outp 50
rloadn avdd outn 50
cloadp outp 0 1p
cloadn outn 0 1p

* source impedance of the CMOS inputs
rclk clk clkin 100
rrst rst rst_n 100
rrand rand rand_en 100
rd9 din9 in9 100
rd8 din8 in8 100
rd7 din7 in7 100
rd6 din6 in6 100
rd5 din5 in5 100
rd4 din4 in4 100
rd3 din3 in3 100
rd2 din2 in2 100
rd1 din1 in1 100
rd0 din0 in0 100

* register and gates resting at the bench's first code
* As in the 8-bit fixture, the operating point otherwise rests the holding gates balanced
* and the first clock edge throws every xk node. first_high is 1 for code 1023, where the
* rotator turns all three top lines on whatever its pointer, or 0 for code 0.
.options itl1=1000
.nodeset v(xdut.q7)={vdd*(0.75+0.25*first_high)} v(xdut.qb7)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q6)={vdd*(0.75+0.25*first_high)} v(xdut.qb6)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q5)={vdd*(0.75+0.25*first_high)} v(xdut.qb5)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q4)={vdd*(0.75+0.25*first_high)} v(xdut.qb4)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q3)={vdd*(0.75+0.25*first_high)} v(xdut.qb3)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q2)={vdd*(0.75+0.25*first_high)} v(xdut.qb2)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q1)={vdd*(0.75+0.25*first_high)} v(xdut.qb1)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q0)={vdd*(0.75+0.25*first_high)} v(xdut.qb0)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.qm2)={vdd*(0.75+0.25*first_high)} v(xdut.qbm2)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.qm1)={vdd*(0.75+0.25*first_high)} v(xdut.qbm1)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.qm0)={vdd*(0.75+0.25*first_high)} v(xdut.qbm0)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line0)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb0)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line1)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb1)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line2)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb2)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line3)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb3)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line4)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb4)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line5)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb5)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line6)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb6)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line7)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb7)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line8)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb8)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line9)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb9)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line10)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb10)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line11)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb11)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line12)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb12)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line13)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb13)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.xdec.line14)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb14)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p0)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n0)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p1)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n1)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p2)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n2)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p3)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n3)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p4)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n4)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p5)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n5)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p6)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n6)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p7)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n7)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p8)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n8)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p9)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n9)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p10)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n10)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p11)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n11)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p12)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n12)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p13)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n13)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.sel_p14)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n14)={vdd*(1-0.25*first_high)}
