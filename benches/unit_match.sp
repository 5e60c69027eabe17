* Gasket-Steer unit source current with the real bias, one mismatch sample per run
.include $ROOT/cells/bias.spice

vsupply avdd 0 {vdd}
iref avdd iref 40u
xbias iref vcs vcas vtail vtail_buffer vload vload avdd 0 bias

* drain held where a segment node sits with its switch on
vdrain drain 0 {0.43*vdd}
xunit drain vcs vcas 0 unit_source

.control
op
let unit_ua = -i(vdrain) * 1e6
echo "unit_ua = $&unit_ua"
.endc
.end
