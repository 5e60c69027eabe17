* Gasket-Steer start-up from a 1 us supply ramp with code 255 held
* supply and inputs ramp together, the operating point sees the DC values
vsupply avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdata7 din7 0 dc {vdd} pwl(0 0 1u {vdd})
vdata6 din6 0 dc {vdd} pwl(0 0 1u {vdd})
vdata5 din5 0 dc {vdd} pwl(0 0 1u {vdd})
vdata4 din4 0 dc {vdd} pwl(0 0 1u {vdd})
vdata3 din3 0 dc {vdd} pwl(0 0 1u {vdd})
vdata2 din2 0 dc {vdd} pwl(0 0 1u {vdd})
vdata1 din1 0 dc {vdd} pwl(0 0 1u {vdd})
vdata0 din0 0 dc {vdd} pwl(0 0 1u {vdd})
iref avdd iref 40u

.include $ROOT/benches/dac_fixture.spice

* one clock pulse every 100 ns from 1 us to 4 us, then none
vclk clk 0 dc 0 pulse(0 {vdd} 1u 100p 100p 50n 100n 30)

* register holding code 255 for the reference operating point
* Newton needs more than its default 100 iterations to get there from these
* guesses. When it gives up, gmin stepping lands on the balanced state instead.
.options itl1=1000
.nodeset v(xdut.q7)={vdd} v(xdut.qb7)={0.75*vdd}
.nodeset v(xdut.q6)={vdd} v(xdut.qb6)={0.75*vdd}
.nodeset v(xdut.q5)={vdd} v(xdut.qb5)={0.75*vdd}
.nodeset v(xdut.q4)={vdd} v(xdut.qb4)={0.75*vdd}
.nodeset v(xdut.q3)={vdd} v(xdut.qb3)={0.75*vdd}
.nodeset v(xdut.q2)={vdd} v(xdut.qb2)={0.75*vdd}
.nodeset v(xdut.q1)={vdd} v(xdut.qb1)={0.75*vdd}
.nodeset v(xdut.q0)={vdd} v(xdut.qb0)={0.75*vdd}

* gates, whose cross-coupled pairs can also rest balanced
.nodeset v(xdut.sel_p0)={vdd} v(xdut.sel_n0)={0.75*vdd}
.nodeset v(xdut.sel_p1)={vdd} v(xdut.sel_n1)={0.75*vdd}
.nodeset v(xdut.sel_p2)={vdd} v(xdut.sel_n2)={0.75*vdd}
.nodeset v(xdut.sel_p3)={vdd} v(xdut.sel_n3)={0.75*vdd}
.nodeset v(xdut.sel_p4)={vdd} v(xdut.sel_n4)={0.75*vdd}
.nodeset v(xdut.sel_p5)={vdd} v(xdut.sel_n5)={0.75*vdd}
.nodeset v(xdut.sel_p6)={vdd} v(xdut.sel_n6)={0.75*vdd}
.nodeset v(xdut.sel_p7)={vdd} v(xdut.sel_n7)={0.75*vdd}
.nodeset v(xdut.sel_p8)={vdd} v(xdut.sel_n8)={0.75*vdd}
.nodeset v(xdut.sel_p9)={vdd} v(xdut.sel_n9)={0.75*vdd}
.nodeset v(xdut.sel_p10)={vdd} v(xdut.sel_n10)={0.75*vdd}
.nodeset v(xdut.sel_p11)={vdd} v(xdut.sel_n11)={0.75*vdd}

.control
* reference: the settled code-255 output of a separate operating point
op
let reference = (v(outn) - v(outp)) / 50
let reference_ma = reference * 1e3
echo "reference_ma = $&reference_ma"

* The run goes 6.1 us past the 90% point (0.9 us). An output still outside the band at the end
* reports that whole span, which fails the 5 us row as it must.
tran 5n 7u 0 5n uic
let idiff = (v(outn) - v(outp)) / 50
let error = abs(idiff - op1.reference) / abs(op1.reference)
let outside = error gt 0.01
let last = vecmax(outside * time)
let final_ratio = idiff[length(idiff) - 1] / op1.reference
let time_us = (last - 0.9e-6) * 1e6
if last >= 7e-6 - 1e-12
  echo "startup: output still outside 1% of the reference at the end of the run"
end
echo "final_ratio = $&final_ratio"
echo "time_us = $&time_us"
.endc
.end
