* Gasket-Steer 10-bit start-up from a 1 us supply ramp with code 1023 held
* Supply and inputs ramp together. While first_hold (first_code10.spice) is 1 they stand at
* their final values from time 0, for the reference run.
vsupply avdd 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata9 din9 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata8 din8 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata7 din7 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata6 din6 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata5 din5 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata4 din4 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata3 din3 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata2 din2 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata1 din1 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vdata0 din0 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})

* rotator released with the supply, fixed order
vreset rst 0 dc {vdd} pwl(0 {first_hold*vdd} 1u {vdd})
vrandom rand 0 0

* The reference reaches iref through a PMOS mirror, as it would on the chip, so that iref
* cannot rise above the supply while the bias is dead.
irefsink refgate 0 dc 40u pwl(0 {first_hold*40u} 1u 40u)
Xrefdiode refgate refgate avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrefout iref refgate avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 1023 held at the reference's initial point, as in the other 10-bit benches
.param first_high=1
.include $ROOT/benches/dac10_fixture.spice
.include $ROOT/benches/first_code10.spice

* one clock pulse every 100 ns from 1 us to 4 us, then none
vclk clk 0 dc 0 pulse(0 {vdd} 1u 100p 100p 50n 100n 30)

.control
* Reference: the settled code-1023 output of a separate run, 50 ns on a steady supply from
* the held initial point, with the clock still low.
tran 0.1n 50n
let idiff = (v(outn) - v(outp)) / 50
let reference = idiff[length(idiff) - 1]
let reference_ma = reference * 1e3
echo "reference_ma = $&reference_ma"

* The start-up run: first_hold at 0 ramps the sources from 0 and sets every .ic to 0 V, where
* uic starts every other node, and reset rebuilds the deck with it.
alterparam first_hold=0
reset

* The 160 pF on vcs takes several microseconds to settle, so the run goes 11.1 us past the
* 90% point (0.9 us). An output still outside the band at the end reports that whole span,
* which fails the 10 us row as it must.
tran 5n 12u 0 5n uic
let idiff = (v(outn) - v(outp)) / 50
let error = abs(idiff - tran1.reference) / abs(tran1.reference)
let outside = error gt 0.01
let last = vecmax(outside * time)
let final_ratio = idiff[length(idiff) - 1] / tran1.reference
let time_us = (last - 0.9e-6) * 1e6
if last >= 12e-6 - 1e-12
  echo "startup: output still outside 1% of the reference at the end of the run"
end
* A run that did not start from a dead supply proves no start-up, so it prints no figure
* and both rows fail as unmeasured.
let supply_start = v(avdd)[0]
if supply_start > 1e-3
  echo "startup: the run began at $&supply_start V of supply, not from a dead supply"
else
  echo "final_ratio = $&final_ratio"
  echo "time_us = $&time_us"
end
wrdata startup.txt v(xdut.vcs) v(xdut.vcas) v(xdut.xbias.started) idiff
.endc
.end
