* Latch states held at the bench's first code for the initial operating point
* The nodesets of dac_fixture.spice are only guesses, and at ff, 1.98 V, -40 C gmin
* stepping still landed on the balanced state of the holding gates. The first clock edge
* then threw every xk node and vcs took 150 ns to recover, which the dac bench read as
* up to 1 LSB of gain drift. These .ic lines hold the latch outputs at their levels while
* the initial point is solved and release them at the start of the run. The start-up
* bench leaves this file out, because it starts from a dead supply with uic.
.ic v(xdut.q7)={vdd*(0.75+0.25*first_high)} v(xdut.qb7)={vdd*(1-0.25*first_high)}
.ic v(xdut.q6)={vdd*(0.75+0.25*first_high)} v(xdut.qb6)={vdd*(1-0.25*first_high)}
.ic v(xdut.q5)={vdd*(0.75+0.25*first_high)} v(xdut.qb5)={vdd*(1-0.25*first_high)}
.ic v(xdut.q4)={vdd*(0.75+0.25*first_high)} v(xdut.qb4)={vdd*(1-0.25*first_high)}
.ic v(xdut.q3)={vdd*(0.75+0.25*first_high)} v(xdut.qb3)={vdd*(1-0.25*first_high)}
.ic v(xdut.q2)={vdd*(0.75+0.25*first_high)} v(xdut.qb2)={vdd*(1-0.25*first_high)}
.ic v(xdut.q1)={vdd*(0.75+0.25*first_high)} v(xdut.qb1)={vdd*(1-0.25*first_high)}
.ic v(xdut.q0)={vdd*(0.75+0.25*first_high)} v(xdut.qb0)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line0)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb0)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line1)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb1)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line2)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb2)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line3)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb3)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line4)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb4)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line5)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb5)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line6)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb6)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line7)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb7)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line8)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb8)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line9)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb9)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line10)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb10)={vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line11)={vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb11)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p0)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n0)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p1)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n1)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p2)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n2)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p3)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n3)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p4)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n4)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p5)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n5)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p6)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n6)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p7)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n7)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p8)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n8)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p9)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n9)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p10)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n10)={vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p11)={vdd*(0.75+0.25*first_high)} v(xdut.sel_n11)={vdd*(1-0.25*first_high)}
