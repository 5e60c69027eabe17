* Latch states of the 10-bit DAC held at the bench's first code for the initial operating point
* These hold the latch outputs while the initial point is solved and release them at the
* start of the run, as for the 8-bit DAC. first_hold is 0 for a run from a dead supply.
.param first_hold=1
.ic v(xdut.q7)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb7)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q6)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb6)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q5)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb5)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q4)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb4)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q3)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb3)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q2)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb2)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q1)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb1)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.q0)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qb0)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.qm2)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qbm2)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.qm1)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qbm1)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.qm0)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.qbm0)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line0)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb0)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line1)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb1)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line2)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb2)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line3)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb3)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line4)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb4)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line5)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb5)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line6)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb6)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line7)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb7)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line8)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb8)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line9)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb9)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line10)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb10)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line11)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb11)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line12)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb12)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line13)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb13)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.xdec.line14)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.xdec.lineb14)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p0)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n0)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p1)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n1)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p2)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n2)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p3)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n3)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p4)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n4)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p5)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n5)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p6)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n6)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p7)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n7)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p8)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n8)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p9)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n9)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p10)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n10)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p11)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n11)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p12)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n12)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p13)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n13)={first_hold*vdd*(1-0.25*first_high)}
.ic v(xdut.sel_p14)={first_hold*vdd*(0.75+0.25*first_high)} v(xdut.sel_n14)={first_hold*vdd*(1-0.25*first_high)}
