* Gasket-Steer settling after the 127-to-128 and 0-to-255 steps
.param fs=200e6 per={1/fs}
.include $ROOT/cells/cml_register.spice
.include $ROOT/cells/cml_decoder.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gasket_steer.spice

vsupply avdd 0 {vdd}
iref avdd iref 40u

xdut in7 in6 in5 in4 in3 in2 in1 in0 clkin iref outp outn avdd 0 gasket_steer

* loads
rloadp avdd outp 50
rloadn avdd outn 50
cloadp outp 0 1p
cloadn outn 0 1p

* clock, rising 50% point at 0.2 ns past each period boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p {per/2-100p} {per})
rclk clk clkin 100

* data, changed at the falling clock edge
* codes: 0 0 127 128 127 128 0 255 0 255 0
vd7 din7 0 pwl(
+ 0 0 {3.5*per+0.15n} 0 {3.5*per+0.25n} {vdd} {4.5*per+0.15n} {vdd} {4.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd6 din6 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd5 din5 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd4 din4 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd3 din3 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd2 din2 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd1 din1 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
vd0 din0 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd} {8.5*per+0.15n} {vdd} {8.5*per+0.25n} 0
+ {9.5*per+0.15n} 0 {9.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0)
rd0 din0 in0 100
rd1 din1 in1 100
rd2 din2 in2 100
rd3 din3 in3 100
rd4 din4 in4 100
rd5 din5 in5 100
rd6 din6 in6 100
rd7 din7 in7 100

.tran 10p {12*per} 0 10p

.control
save v(clkin) v(outp) v(outn) v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11)
run
let idiff = (v(outn) - v(outp)) / 50
* time, clock at the pin, output, then the twelve sel pairs
wrdata settling.txt v(clkin) idiff v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11)
.endc
.end
