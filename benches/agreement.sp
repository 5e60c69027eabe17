* Gasket-Steer whole DAC on a 64-code ramp at 200 MS/s, settled samples for the model agreement
vsupply avdd 0 {vdd}
iref avdd iref 40u

* first code 0
.param first_high=0
.include $ROOT/benches/dac_fixture.spice
.include $ROOT/benches/first_code.spice

* clock, rising 50% point at 0.2 ns past each 5 ns boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p 2.4n 5n)

* data, changed at the falling clock edge (written by benches/agreement_bench.py)
@data

.control
save v(outp) v(outn)
tran 5n @stop 0 50p

* settled samples at multiples of 5 ns, 0.2 ns before each rising edge
let idiff = (v(outn) - v(outp)) / 50
linearize idiff
@samples
.endc
.end
