* Gasket-Steer decoder, array and bias with register-level inputs, for the model's DC states
vsupply avdd 0 {vdd}
iref avdd iref 40u

* Masters and the decoder's clocked gates both held transparent, so that the
* DC state follows the inputs. The bench sets vd and vdb of each bit to CMOS
* levels for every DC state.
vck ck_drive 0 {vdd}
rck ck_drive ck 100
vckb ckb_drive 0 0
rckb ckb_drive ckb 100

vd7 d7_drive 0 dc 0
rd7 d7_drive d7 100
vdb7 db7_drive 0 dc {vdd}
rdb7 db7_drive db7 100
xmaster7 d7 db7 ck ckb q7 qb7 vtail vload avdd 0 cml_latch size=1

vd6 d6_drive 0 dc 0
rd6 d6_drive d6 100
vdb6 db6_drive 0 dc {vdd}
rdb6 db6_drive db6 100
xmaster6 d6 db6 ck ckb q6 qb6 vtail vload avdd 0 cml_latch size=1

vd5 d5_drive 0 dc 0
rd5 d5_drive d5 100
vdb5 db5_drive 0 dc {vdd}
rdb5 db5_drive db5 100
xmaster5 d5 db5 ck ckb q5 qb5 vtail vload avdd 0 cml_latch size=1

vd4 d4_drive 0 dc 0
rd4 d4_drive d4 100
vdb4 db4_drive 0 dc {vdd}
rdb4 db4_drive db4 100
xmaster4 d4 db4 ck ckb q4 qb4 vtail vload avdd 0 cml_latch size=1

vd3 d3_drive 0 dc 0
rd3 d3_drive d3 100
vdb3 db3_drive 0 dc {vdd}
rdb3 db3_drive db3 100
xmaster3 d3 db3 ck ckb q3 qb3 vtail vload avdd 0 cml_latch size=1

vd2 d2_drive 0 dc 0
rd2 d2_drive d2 100
vdb2 db2_drive 0 dc {vdd}
rdb2 db2_drive db2 100
xmaster2 d2 db2 ck ckb q2 qb2 vtail vload avdd 0 cml_latch size=1

vd1 d1_drive 0 dc 0
rd1 d1_drive d1 100
vdb1 db1_drive 0 dc {vdd}
rdb1 db1_drive db1 100
xmaster1 d1 db1 ck ckb q1 qb1 vtail vload avdd 0 cml_latch size=1

vd0 d0_drive 0 dc 0
rd0 d0_drive d0 100
vdb0 db0_drive 0 dc {vdd}
rdb0 db0_drive db0 100
xmaster0 d0 db0 ck ckb q0 qb0 vtail vload avdd 0 cml_latch size=1

* decoder
xdecoder q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 ck ckb
+ sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5
+ sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11
+ vtail vtail_buffer vload avdd 0 cml_decoder

* array
xarray sel_p0 sel_n0 sel_p1 sel_n1 sel_p2 sel_n2 sel_p3 sel_n3 sel_p4 sel_n4 sel_p5 sel_n5
+ sel_p6 sel_n6 sel_p7 sel_n7 sel_p8 sel_n8 sel_p9 sel_n9 sel_p10 sel_n10 sel_p11 sel_n11
+ vcs vcas array_p array_n 0 unit_array

* bias, replica load gate tied to vload as in the top cell
xbias iref vcs vcas vtail vtail_buffer vload vload avdd 0 bias

* output probes, ammeters into the array and test currents for .ac
vsensep outp array_p 0
vsensen outn array_n 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* loads, noiseless so that .noise gives the DAC's own noise
rloadp avdd outp 50 noisy=0
rloadn avdd outn 50 noisy=0
cloadp outp 0 1p
cloadn outn 0 1p
