* Gasket-Steer whole DAC with its loads and 100 ohm input drive, shared by the DAC benches
.include $ROOT/cells/cml_register.spice
.include $ROOT/cells/cml_decoder.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gasket_steer.spice

xdut in7 in6 in5 in4 in3 in2 in1 in0 clkin iref outp outn avdd 0 gasket_steer

* loads
rloadp avdd outp 50
rloadn avdd outn 50
cloadp outp 0 1p
cloadn outn 0 1p

* source impedance of the CMOS inputs
rclk clk clkin 100
rd7 din7 in7 100
rd6 din6 in6 100
rd5 din5 in5 100
rd4 din4 in4 100
rd3 din3 in3 100
rd2 din2 in2 100
rd1 din1 in1 100
rd0 din0 in0 100

* register and gates resting at the bench's first code
* Left to itself the operating point rests the holding gates balanced, with every
* sel net near mid-swing. The first clock edge then throws every xk node and kicks
* vcas and vcs. Each bench sets first_high to 1 for code 255 or 0 for code 0.
* Newton needs more than its default 100 iterations to get there from these
* guesses, and when it gives up, gmin stepping lands on the balanced state instead.
.options itl1=1000
.nodeset v(xdut.q7)={vdd*(0.75+0.25*first_high)} v(xdut.qb7)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q6)={vdd*(0.75+0.25*first_high)} v(xdut.qb6)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q5)={vdd*(0.75+0.25*first_high)} v(xdut.qb5)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q4)={vdd*(0.75+0.25*first_high)} v(xdut.qb4)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q3)={vdd*(0.75+0.25*first_high)} v(xdut.qb3)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q2)={vdd*(0.75+0.25*first_high)} v(xdut.qb2)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q1)={vdd*(0.75+0.25*first_high)} v(xdut.qb1)={vdd*(1-0.25*first_high)}
.nodeset v(xdut.q0)={vdd*(0.75+0.25*first_high)} v(xdut.qb0)={vdd*(1-0.25*first_high)}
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
