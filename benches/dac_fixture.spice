* Gasket-Steer whole DAC with its loads and 100 ohm input drive, shared by the DAC benches
.include $ROOT/cells/cml_register.spice
.include $ROOT/cells/cml_decoder.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gasket_steer.spice

xdut in7 in6 in5 in4 in3 in2 in1 in0 clkin iref outp outn avdd 0 gasket_steer

* loads
rloadp avdd outp 50
rloadn avdd outn 50
cloadp outp 0 1p
cloadn outn 0 1p

* source impedance of the CMOS inputs
rclk clk clkin 100
rd7 din7 in7 100
rd6 din6 in6 100
rd5 din5 in5 100
rd4 din4 in4 100
rd3 din3 in3 100
rd2 din2 in2 100
rd1 din1 in1 100
rd0 din0 in0 100
