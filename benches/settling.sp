* Gasket-Steer settling after the 127-to-128 and 0-to-255 steps, and kick at held codes
.param fs=200e6 per={1/fs}
vsupply avdd 0 {vdd}
iref avdd iref 40u

* first code 0
.param first_high=0
.include $ROOT/benches/dac_fixture.spice
.include $ROOT/benches/first_code.spice

* clock, rising 50% point at 0.2 ns past each period boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p {per/2-100p} {per})

* data, changed at the falling clock edge
* codes: 0 0 127 128 128 127 128 0 255 255 0 255 0
* The repeated 0, 128 and 255 give held periods for the falling-edge kick.
vd7 din7 0 pwl(
+ 0 0 {3.5*per+0.15n} 0 {3.5*per+0.25n} {vdd} {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0
+ {6.5*per+0.15n} 0 {6.5*per+0.25n} {vdd} {7.5*per+0.15n} {vdd} {7.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd6 din6 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd5 din5 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd4 din4 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd3 din3 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd2 din2 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd1 din1 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)
vd0 din0 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd} {3.5*per+0.15n} {vdd} {3.5*per+0.25n} 0
+ {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd} {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0
+ {8.5*per+0.15n} 0 {8.5*per+0.25n} {vdd} {10.5*per+0.15n} {vdd} {10.5*per+0.25n} 0
+ {11.5*per+0.15n} 0 {11.5*per+0.25n} {vdd} {12.5*per+0.15n} {vdd} {12.5*per+0.25n} 0)

* The run stops just past the rising edge that ends the last measured period, because
* nothing reads the period after it.
.tran 10p {13*per+0.5n} 0 10p

.control
save v(clkin) v(outp) v(outn) v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11)
run
let idiff = (v(outn) - v(outp)) / 50
* time, clock at the pin, output, then the twelve sel pairs
wrdata settling.txt v(clkin) idiff v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11)
.endc
.end
