* Gasket-Steer 10-bit unit source current with the real bias, one mismatch sample per run
.include $ROOT/cells/bias10.spice

vsupply avdd 0 {vdd}
iref avdd iref 40u
xbias iref vcs vcas vtail vtail_buffer vload vload avdd 0 bias10

* drain held where a segment node sits with its switch on
vdrain drain 0 {0.43*vdd}
xunit drain vcs vcas 0 unit_source10

.control
op
let unit_ua = -i(vdrain) * 1e6
echo "unit_ua = $&unit_ua"

* start-up chargers at the operating point
* Their drain current would leak into vcs and vcas, and through the filter into the reference.
let charger_na = abs(@m.xbias.xcharge.msky130_fd_pr__pfet_01v8[id]) * 1e9
let charger_cascode_na = abs(@m.xbias.xcharge_cascode.msky130_fd_pr__pfet_01v8[id]) * 1e9
let charger_vsg = v(avdd) - v(xbias.started)
let charger_off_v = abs(@m.xbias.xcharge.msky130_fd_pr__pfet_01v8[vth]) - charger_vsg
echo "charger_na = $&charger_na"
echo "charger_cascode_na = $&charger_cascode_na"
echo "charger_off_v = $&charger_off_v"
let vcs_v = v(vcs)
let vcas_v = v(vcas)
echo "vcs_v = $&vcs_v"
echo "vcas_v = $&vcas_v"
.endc
.end
