* Gasket-Steer start-up from a 1 us supply ramp with code 255 held
.include $ROOT/cells/cml_register.spice
.include $ROOT/cells/cml_decoder.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gasket_steer.spice

* supply and inputs ramp together, the operating point sees the DC values
vsupply avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdata din 0 dc {vdd} pwl(0 0 1u {vdd})
iref avdd iref 40u

* one clock pulse every 100 ns from 1 us to 4 us, then none
vclk clk 0 dc 0 pulse(0 {vdd} 1u 100p 100p 50n 100n 30)
rclk clk clkin 100

rd7 din in7 100
rd6 din in6 100
rd5 din in5 100
rd4 din in4 100
rd3 din in3 100
rd2 din in2 100
rd1 din in1 100
rd0 din in0 100

xdut in7 in6 in5 in4 in3 in2 in1 in0 clkin iref outp outn avdd 0 gasket_steer

* loads
rloadp avdd outp 50
rloadn avdd outn 50
cloadp outp 0 1p
cloadn outn 0 1p

* register holding code 255 for the reference operating point
.nodeset v(xdut.q7)={vdd} v(xdut.qb7)={0.75*vdd}
.nodeset v(xdut.q6)={vdd} v(xdut.qb6)={0.75*vdd}
.nodeset v(xdut.q5)={vdd} v(xdut.qb5)={0.75*vdd}
.nodeset v(xdut.q4)={vdd} v(xdut.qb4)={0.75*vdd}
.nodeset v(xdut.q3)={vdd} v(xdut.qb3)={0.75*vdd}
.nodeset v(xdut.q2)={vdd} v(xdut.qb2)={0.75*vdd}
.nodeset v(xdut.q1)={vdd} v(xdut.qb1)={0.75*vdd}
.nodeset v(xdut.q0)={vdd} v(xdut.qb0)={0.75*vdd}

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
