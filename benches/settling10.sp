* Gasket-Steer 10-bit settling after the 511-to-512 and 0-to-1023 steps, and kick at held codes
.param fs=200e6 per={1/fs}
vsupply avdd 0 {vdd}
iref avdd iref 40u

* first code 0
.param first_high=0
.include $ROOT/benches/dac10_fixture.spice
.include $ROOT/benches/first_code10.spice

* clock, rising 50% point at 0.2 ns past each period boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p {per/2-100p} {per})

* Fixed order. The rotator is held in reset through the operating point and released
* while the clock is high, a nanosecond after the rising edge where its flip-flops clock.
vrand rand 0 0
vrst rst 0 pwl(0 0 1.2n 0 1.3n {vdd})

* data, changed at the falling clock edge
* codes: 0 0 511 512 512 511 512 0 1023 1023 0 1023 0
* The repeated 0, 512 and 1023 give held periods for the falling-edge kick.
vd9 din9 0 pwl(
+ 0 0 {2.5*per+0.15n} 0 {2.5*per+0.25n} {vdd}
+ {4.5*per+0.15n} {vdd} {4.5*per+0.25n} 0 {5.5*per+0.15n} 0 {5.5*per+0.25n} {vdd}
+ {6.5*per+0.15n} {vdd} {6.5*per+0.25n} 0 {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd}
+ {9.5*per+0.15n} {vdd} {9.5*per+0.25n} 0 {10.5*per+0.15n} 0 {10.5*per+0.25n} {vdd}
+ {11.5*per+0.15n} {vdd} {11.5*per+0.25n} 0)
vd8 din8 0 pwl(
+ 0 0 {1.5*per+0.15n} 0 {1.5*per+0.25n} {vdd}
+ {2.5*per+0.15n} {vdd} {2.5*per+0.25n} 0 {4.5*per+0.15n} 0 {4.5*per+0.25n} {vdd}
+ {5.5*per+0.15n} {vdd} {5.5*per+0.25n} 0 {7.5*per+0.15n} 0 {7.5*per+0.25n} {vdd}
+ {9.5*per+0.15n} {vdd} {9.5*per+0.25n} 0 {10.5*per+0.15n} 0 {10.5*per+0.25n} {vdd}
+ {11.5*per+0.15n} {vdd} {11.5*per+0.25n} 0)
* d7 to d0 are the same as d8 in this sequence
vd7 din7 din8 0
vd6 din6 din8 0
vd5 din5 din8 0
vd4 din4 din8 0
vd3 din3 din8 0
vd2 din2 din8 0
vd1 din1 din8 0
vd0 din0 din8 0

* The run stops just past the rising edge that ends the last measured period, because
* nothing reads the period after it.
.tran 10p {13*per+0.5n} 0 10p

.control
save v(clkin) v(outp) v(outn) v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11) v(xdut.sel_p12) v(xdut.sel_n12) v(xdut.sel_p13) v(xdut.sel_n13) v(xdut.sel_p14) v(xdut.sel_n14)
run
let idiff = (v(outn) - v(outp)) / 50
* time, clock at the pin, output, then the fifteen sel pairs
wrdata settling.txt v(clkin) idiff v(xdut.sel_p0) v(xdut.sel_n0) v(xdut.sel_p1) v(xdut.sel_n1) v(xdut.sel_p2) v(xdut.sel_n2) v(xdut.sel_p3) v(xdut.sel_n3) v(xdut.sel_p4) v(xdut.sel_n4) v(xdut.sel_p5) v(xdut.sel_n5) v(xdut.sel_p6) v(xdut.sel_n6) v(xdut.sel_p7) v(xdut.sel_n7) v(xdut.sel_p8) v(xdut.sel_n8) v(xdut.sel_p9) v(xdut.sel_n9) v(xdut.sel_p10) v(xdut.sel_n10) v(xdut.sel_p11) v(xdut.sel_n11) v(xdut.sel_p12) v(xdut.sel_n12) v(xdut.sel_p13) v(xdut.sel_n13) v(xdut.sel_p14) v(xdut.sel_n14)
.endc
.end
