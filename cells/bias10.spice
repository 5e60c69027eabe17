* Gasket-Steer 10-bit bias: cell, cascode and CML biases, replica loop, start-up chargers
.subckt bias10 iref vcs vcas vtail vtail_buffer vload vload_sense avdd avss

* reference, twenty units
Xref1 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref2 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref3 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref4 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref5 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref6 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref7 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref8 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref9 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref10 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref11 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref12 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref13 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref14 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref15 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref16 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref17 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref18 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref19 iref iref vcas avss unit_source10 $ wide-swing reference unit
Xref20 iref iref vcas avss unit_source10 $ wide-swing reference unit

* filter between the reference and the array's vcs line
Xfilter iref vcs avss sky130_fd_pr__res_high_po w=1.41 l=5 $ about 1.2 kohm, 0.2 us with the 160 pF of vcs

* PMOS mirror fed by eight units, 16 uA as in the 8-bit bias
Xsink1 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink2 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink3 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink4 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink5 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink6 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink7 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xsink8 pbias vcs vcas avss unit_source10 $ 2 uA copy
Xpdiode pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, long for matching

* vcas from sixteen stacks of three devices, 8 uA each
* Each device has four times the unit's W/L at four times its current, so the stack
* tracks the unit's Vgs while keeping the 8-bit bias's 128 uA and low vcas impedance.
* Unit-sized stacks at 2 uA would need 64 of them for the same impedance.
Xpcas vcas pbias avdd avdd sky130_fd_pr__pfet_01v8 w=147 l=0.5 ad=42.63 as=42.63 pd=294.58 ps=294.58 $ 128 uA, set for the single stack's vcas
Xcas1a vcas vcas cas1a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas1b cas1a vcas cas1b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas1c cas1b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas2a vcas vcas cas2a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas2b cas2a vcas cas2b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas2c cas2b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas3a vcas vcas cas3a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas3b cas3a vcas cas3b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas3c cas3b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas4a vcas vcas cas4a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas4b cas4a vcas cas4b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas4c cas4b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas5a vcas vcas cas5a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas5b cas5a vcas cas5b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas5c cas5b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas6a vcas vcas cas6a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas6b cas6a vcas cas6b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas6c cas6b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas7a vcas vcas cas7a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas7b cas7a vcas cas7b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas7c cas7b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas8a vcas vcas cas8a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas8b cas8a vcas cas8b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas8c cas8b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas9a vcas vcas cas9a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas9b cas9a vcas cas9b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas9c cas9b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas10a vcas vcas cas10a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas10b cas10a vcas cas10b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas10c cas10b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas11a vcas vcas cas11a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas11b cas11a vcas cas11b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas11c cas11b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas12a vcas vcas cas12a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas12b cas12a vcas cas12b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas12c cas12b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas13a vcas vcas cas13a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas13b cas13a vcas cas13b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas13c cas13b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas14a vcas vcas cas14a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas14b cas14a vcas cas14b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas14c cas14b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas15a vcas vcas cas15a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas15b cas15a vcas cas15b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas15c cas15b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas16a vcas vcas cas16a avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas16b cas16a vcas cas16b avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density
Xcas16c cas16b vcas avss avss sky130_fd_pr__nfet_01v8 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit current density

* start-up
* While the PMOS mirror carries no current the bias is taken as dead. Xpulldown then holds
* started low, and Xcharge and Xcharge_cascode pull vcs and vcas up from avdd. Once the
* sinks run, Xsense lifts started to near avdd and both chargers sit at Vgs near zero.
* The 8-bit bias starts vcas from iref through a diode, but here the filter pins iref
* to about 0.2 V above the slowly charging vcs, so that diode starves and vcas lags.
Xsense started pbias avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA once the mirror runs, two to three times Xpulldown
* At W 0.42 um and L 20 um the ss model fails to solve at -40 C from zero bias, so
* Xpulldown is W 0.5 um.
Xpulldown started avdd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, 3 to 4 uA over the corners
Xcharge vcs started avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.1 mA into the 160 pF of vcs
Xcharge_cascode vcas started avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcas has a tenth of the vcs load

* vtail, 25 uA into the W2 L1 reference
Xptail vtail pbias avdd avdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 25 uA, widened for its lower Vsd
Xtdiode vtail vtail avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail density reference

* vtail_buffer, the same for the buffers alone
* Every clock edge of the masters and clocked gates kicks vtail by a few mV. On a shared
* line that moved every buffer's tail current, and with it the sel levels and the output.
Xptail_buffer vtail_buffer pbias avdd avdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ copy of Xptail
Xtdiode_buffer vtail_buffer vtail_buffer avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Xtdiode

* decoupling
Xdcs avss vcs avss avss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decoupling
* vcas holds 20 pF more. Every xk dips by about 70 mV at a full-scale edge, the dip reaches vcas
* through 1023 cascode gate-drain capacitances, and without them vcas dipped 7 mV and pulled
* the cascodes' sources after it.
Xdcas_wide1 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide2 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide3 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide4 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide5 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide6 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide7 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide8 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide9 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas_wide10 avss vcas avss avss sky130_fd_pr__nfet_01v8 w=47 l=5 ad=13.63 as=13.63 pd=94.58 ps=94.58 $ 2 pF, short channel for a fast charge
Xdcas avss vcas avss avss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decoupling
Xdtail avss vtail avss avss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decoupling
Xdtail_buffer avss vtail_buffer avss avss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decoupling

* replica buffer half, the low side of a switch buffer
Xrtail rtail vtail_buffer avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail as a buffer
Xrin rbelow avdd rtail avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same input, on
Xrcas replica avdd rbelow avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same output cascode
Xrload replica vload_sense avdd avdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.78 ps=8.78 $ same load as a buffer

* divider, tap at 3/4 avdd
Xdiv1 avdd tap avss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 57 kohm each
Xdiv2 tap divider2 avss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 57 kohm each
Xdiv3 divider2 divider3 avss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 57 kohm each
Xdiv4 divider3 avss avss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 57 kohm each

* matched followers, Vgs near 0.95 V at ss
Xfrep avdd replica replica_shift avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, large Vgs
Xftap avdd tap tap_shift avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, large Vgs
Xsrep replica_shift vtail_buffer avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small sink, stays saturated
Xstap tap_shift vtail_buffer avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small sink, stays saturated

* Replica on inp: vload up, replica down, out down.
Xota replica_shift tap_shift vload pbias avdd avss ota5
Xcload vload avss sky130_fd_pr__cap_mim_m3_1 w=30 l=33 $ 2 pF dominant pole
.ends bias10
