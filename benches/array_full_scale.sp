* Gasket-Steer unit array alone: full-scale current with the schematic bias
.include $ROOT/cells/ota5.spice
.include $ROOT/cells/bias.spice

vsupply avdd 0 {vdd}
iref avdd iref 40u
xbias iref vcs vcas vtail vtail_buffer vload vload avdd 0 bias

* code 255, each sel_n one decoder swing (avdd/4) below its sel_p
vhigh high 0 {vdd}
vlow low 0 {0.75*vdd}
xarray high low high low high low high low high low high low high low high low high low high low high low high low
+ vcs vcas outp outn 0 unit_array

* loads
rloadp avdd outp 50
rloadn avdd outn 50

.control
op
let full_scale_ma = (v(outn) - v(outp)) / 50 * 1e3
echo "full_scale_ma = $&full_scale_ma"
.endc
.end
