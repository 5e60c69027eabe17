* Ten-bit CML input register, eight data bits and the three rotated top lines
.subckt cml_register10 d7 d6 d5 d4 d3 d2 d1 d0 m2 m1 m0 clk ck ckb q7 qb7 q6 qb6 q5 qb5 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 qb0 qm2 qbm2 qm1 qbm1 qm0 qbm0 vtail vload avdd avss

* Every clock device is 1.25 times that of cml_register, because ck and ckb now reach
* 11 masters and 15 clocked gates, about 1.3 times the 8-bit load with the wire.

* clock input buffer
Xclkinn clk0 clk avss avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives both branches
Xclkinp clk0 clk avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives both branches

* clock branches, pass gate matches one inverter
Xclkpren clk1 clk0 avss avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives final stage
Xclkprep clk1 clk0 avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives final stage
Xclkpassn clk2 avdd clk0 avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ delay of clkpre
Xclkpassp clk2 avss clk0 avdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ delay of clkpre

* Final drivers pull up hard and down weakly so that ck and ckb cross
* above 70% of avdd, and every latch tail keeps a conducting clock device
* through the edge.
Xckdrvn ck clk2 avss avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ skewed, high crossing
Xckdrvp ck clk2 avdd avdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ skewed, high crossing
Xckbdrvn ckb clk1 avss avss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ skewed, high crossing
Xckbdrvp ckb clk1 avdd avdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ skewed, high crossing

* clock spine along the eleven masters
Cwire_ck ck avss 80f
Cwire_ckb ckb avss 80f

* bit 7
Xdata7an data7x d7 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata7ap data7x d7 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata7bn data7 data7x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata7bp data7 data7x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata7passn datab7x avdd d7 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata7passp datab7x avss d7 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata7cn datab7 datab7x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata7cp datab7 datab7x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster7 data7 datab7 ckb ck q7 qb7 vtail vload avdd avss cml_latch size=1

* bit 6
Xdata6an data6x d6 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata6ap data6x d6 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata6bn data6 data6x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata6bp data6 data6x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata6passn datab6x avdd d6 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata6passp datab6x avss d6 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata6cn datab6 datab6x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata6cp datab6 datab6x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster6 data6 datab6 ckb ck q6 qb6 vtail vload avdd avss cml_latch size=1

* bit 5
Xdata5an data5x d5 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata5ap data5x d5 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata5bn data5 data5x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata5bp data5 data5x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata5passn datab5x avdd d5 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata5passp datab5x avss d5 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata5cn datab5 datab5x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata5cp datab5 datab5x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster5 data5 datab5 ckb ck q5 qb5 vtail vload avdd avss cml_latch size=1

* bit 4
Xdata4an data4x d4 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata4ap data4x d4 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata4bn data4 data4x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata4bp data4 data4x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata4passn datab4x avdd d4 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata4passp datab4x avss d4 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata4cn datab4 datab4x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata4cp datab4 datab4x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster4 data4 datab4 ckb ck q4 qb4 vtail vload avdd avss cml_latch size=1

* bit 3
Xdata3an data3x d3 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata3ap data3x d3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata3bn data3 data3x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata3bp data3 data3x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata3passn datab3x avdd d3 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata3passp datab3x avss d3 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata3cn datab3 datab3x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata3cp datab3 datab3x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster3 data3 datab3 ckb ck q3 qb3 vtail vload avdd avss cml_latch size=1

* bit 2
Xdata2an data2x d2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata2ap data2x d2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata2bn data2 data2x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata2bp data2 data2x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata2passn datab2x avdd d2 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata2passp datab2x avss d2 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata2cn datab2 datab2x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata2cp datab2 datab2x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster2 data2 datab2 ckb ck q2 qb2 vtail vload avdd avss cml_latch size=1

* bit 1
Xdata1an data1x d1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata1ap data1x d1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata1bn data1 data1x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata1bp data1 data1x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata1passn datab1x avdd d1 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata1passp datab1x avss d1 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata1cn datab1 datab1x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata1cp datab1 datab1x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster1 data1 datab1 ckb ck q1 qb1 vtail vload avdd avss cml_latch size=1

* bit 0
Xdata0an data0x d0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdata0ap data0x d0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdata0bn data0 data0x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata0bp data0 data0x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdata0passn datab0x avdd d0 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdata0passp datab0x avss d0 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdata0cn datab0 datab0x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdata0cp datab0 datab0x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmaster0 data0 datab0 ckb ck q0 qb0 vtail vload avdd avss cml_latch size=1

* top line 14, m2
Xdatam2an datam2x m2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdatam2ap datam2x m2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdatam2bn datam2 datam2x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam2bp datam2 datam2x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdatam2passn databm2x avdd m2 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdatam2passp databm2x avss m2 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdatam2cn databm2 databm2x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam2cp databm2 databm2x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmasterm2 datam2 databm2 ckb ck qm2 qbm2 vtail vload avdd avss cml_latch size=1

* top line 13, m1
Xdatam1an datam1x m1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdatam1ap datam1x m1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdatam1bn datam1 datam1x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam1bp datam1 datam1x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdatam1passn databm1x avdd m1 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdatam1passp databm1x avss m1 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdatam1cn databm1 databm1x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam1cp databm1 databm1x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmasterm1 datam1 databm1 ckb ck qm1 qbm1 vtail vload avdd avss cml_latch size=1

* top line 12, m0
Xdatam0an datam0x m0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load
Xdatam0ap datam0x m0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, light load
Xdatam0bn datam0 datam0x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam0bp datam0 datam0x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
Xdatam0passn databm0x avdd m0 avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay of first inverter
Xdatam0passp databm0x avss m0 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of first inverter
Xdatam0cn databm0 databm0x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives master pair
Xdatam0cp databm0 databm0x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives master pair
xmasterm0 datam0 databm0 ckb ck qm0 qbm0 vtail vload avdd avss cml_latch size=1

.ends cml_register10
