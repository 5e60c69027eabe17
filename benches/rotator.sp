* Gasket-Steer msb_rotator on the kit's standard cells, rand_en low and high, loaded by the input register
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the routed rotator with the wire capacitance of its extraction, from make flow
.include $ROOT/build/flow/msb_rotator.spice
.include $ROOT/cells/cml_register.spice
.include $ROOT/cells/bias.spice

* clk, rst_n, d9, d8 and the stop time, written by rotator_bench.py
.include rotator_stimulus.spice

vsupply avdd 0 {vdd}
iref avdd iref 40u

* each rotator on its own ammeter
vlow avdd avdd_low 0
vhigh avdd avdd_high 0

* source impedance of the CMOS inputs
rclk clk_source clk 100
rrst rst_source rst_n 100
rd9 d9_source d9 100
rd8 d8_source d8 100
vrand_low rand_low_source 0 0
rrand_low rand_low_source rand_low 100
vrand_high rand_high_source 0 {vdd}
rrand_high rand_high_source rand_high 100

* rotators
xlow clk rst_n rand_low d9 d8 m2_low m1_low m0_low avdd_low 0 msb_rotator
xhigh clk rst_n rand_high d9 d8 m2_high m1_high m0_high avdd_high 0 msb_rotator

* wire to the register
cm2_low m2_low 0 20f
cm1_low m1_low 0 20f
cm0_low m0_low 0 20f
cm2_high m2_high 0 20f
cm1_high m1_high 0 20f
cm0_high m0_high 0 20f

* input registers, top three bits
xreg_low m2_low m1_low m0_low 0 0 0 0 0 clk ck_low ckb_low
+ q7_low qb7_low q6_low qb6_low q5_low qb5_low q4_low qb4_low q3_low qb3_low q2_low qb2_low q1_low qb1_low q0_low qb0_low
+ vtail vload avdd 0 cml_register
xreg_high m2_high m1_high m0_high 0 0 0 0 0 clk ck_high ckb_high
+ q7_high qb7_high q6_high qb6_high q5_high qb5_high q4_high qb4_high q3_high qb3_high q2_high qb2_high q1_high qb1_high q0_high qb0_high
+ vtail vload avdd 0 cml_register

* bias as in the DAC, replica load gate tied to vload
xbias iref vcs vcas vtail vtail_buffer vload vload avdd 0 bias
cvtail vtail 0 150f
cvload vload 0 150f

.tran 10p {stop} 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(d9) v(d8) v(m2_low) v(m1_low) v(m0_low) v(m2_high) v(m1_high) v(m0_high) i(vlow) i(vhigh)
run
wrdata rotator.txt v(clk) v(rst_n) v(d9) v(d8) v(m2_low) v(m1_low) v(m0_low) v(m2_high) v(m1_high) v(m0_high) i(vlow) i(vhigh)
.endc
.end
