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

* The reference reaches iref through a PMOS mirror, as it would on the chip, so that iref
* cannot rise above the supply while the bias is dead. An ideal current source drove iref
* to 11 V there and started the bias through its junctions.
irefsink refgate 0 dc 40u pwl(0 0 1u 40u)
Xrefdiode refgate refgate avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrefout iref refgate avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 255 for the fixture's nodesets
.param first_high=1
.include $ROOT/benches/dac_fixture.spice

* Code 255 held at the reference operating point. The nodesets are only guesses, and at
* ff, 1.98 V, 85 C Newton gave up on them and gmin stepping left eight of the holding
* gates in the wrong state (reference -0.66 mA). Each register and line output that is
* high at code 255 is closed onto avdd by a switch while the operating point is solved,
* as the .ic lines of the other DAC benches hold them. The control source is 1 only at
* the operating point and 0 for the whole run, so the start-up transient sees 1e12 ohm.
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold hold 0 dc 1 pwl(0 0 1 0)
shold_q0 xdut.q0 avdd hold 0 swhold
shold_q1 xdut.q1 avdd hold 0 swhold
shold_q2 xdut.q2 avdd hold 0 swhold
shold_q3 xdut.q3 avdd hold 0 swhold
shold_q4 xdut.q4 avdd hold 0 swhold
shold_q5 xdut.q5 avdd hold 0 swhold
shold_q6 xdut.q6 avdd hold 0 swhold
shold_q7 xdut.q7 avdd hold 0 swhold
shold_line0 xdut.xdec.line0 avdd hold 0 swhold
shold_line1 xdut.xdec.line1 avdd hold 0 swhold
shold_line2 xdut.xdec.line2 avdd hold 0 swhold
shold_line3 xdut.xdec.line3 avdd hold 0 swhold
shold_line4 xdut.xdec.line4 avdd hold 0 swhold
shold_line5 xdut.xdec.line5 avdd hold 0 swhold
shold_line6 xdut.xdec.line6 avdd hold 0 swhold
shold_line7 xdut.xdec.line7 avdd hold 0 swhold
shold_line8 xdut.xdec.line8 avdd hold 0 swhold
shold_line9 xdut.xdec.line9 avdd hold 0 swhold
shold_line10 xdut.xdec.line10 avdd hold 0 swhold
shold_line11 xdut.xdec.line11 avdd hold 0 swhold

* one clock pulse every 100 ns from 1 us to 4 us, then none
vclk clk 0 dc 0 pulse(0 {vdd} 1u 100p 100p 50n 100n 30)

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
