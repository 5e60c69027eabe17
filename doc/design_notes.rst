Design notes
============

Each entry is a failure met while designing the first transistor version, with its cause and
the fix that went in. Figures come from stand-alone ngspice runs, of one block or of a copy
of a bench deck, unless a ``signoff`` run is named.

Register and decoder
--------------------

Falling-edge kick at the output
   The first full-scale settling run (``signoff sim signoff/gasket_steer.toml settling``,
   tt_1v80_27C) gave 2.74 ns against 2.5 ns, although the output had settled by 1.3 ns. At
   the falling clock edge each slave latch passes from track to hold, and its hold node has
   to fall by about 0.4 V. It borrows the tail current to do so, and the low output jumps by
   60 to 90 mV for about 100 ps. Through the decoder gates this lifts the high sel level by
   about 1 mV, every xk node follows its on switch, and the charge on the xk capacitance
   moved the total output current by up to 0.5 LSB at 2.7 ns. Faster or slower clock drivers,
   a wider hold pair and more decoupling on vtail, vload, vcs and vcas did not help. We now
   put about 70 fF of gate capacitance on every slave output (nfet W 4 um, L 2 um) and halved
   the clock pair of cml_latch, which halves the hold node's charge. The kick is now about
   0.36 LSB at ss_1v62_m40C, and full-scale settling is 1.61 to 1.76 ns over the corners in
   the whole ``signoff run``. Note that this reduces the cause rather than removing it. A small
   keep-alive current in the hold pair, which would hold its node near the operating point,
   was not tried.

Slow falling sel edges
   The falling sel edge takes about 1.0 ns from 10 to 90%, twice the rising one. At the low
   level the triode load at L 0.15 um is close to saturation (about 4.7 kOhm small-signal
   against 1.3 kOhm at the high level). The slow tail lies below the point where a switch is
   fully steered, so settling still meets its rows. No fix was made, and the rise and fall
   delays per line type are printed by the settling bench for the model.

Unequal line delays
   The series side of the OR cell pulls down about 100 ps later than the parallel side,
   because of its middle node and the lower Vgs of its top device. With series devices twice
   as wide as the parallel ones, t1, t2 and t3 still differ by 30 to 90 ps between turning on
   and turning off. The settling bench prints the six delays.

Dummy loads sized by gate area
   Dummy inputs sized to the same gate area as the missing inputs made the lower bits about
   20 ps slower, because a dummy with its channel tied to avss stays inverted and loads more
   per um than a switching input. The dummies were cut to W 4 um, which brings the 16 register
   outputs within 15 ps of each other.

Slave delay set by the slow ckb edge
   The skewed clock drivers make ckb fall slowly, and the slave's hold pair keeps current
   until it does. Doubling both final drivers (keeping their ratio) cut clock-to-q by about
   30 ps.

Tails above their nominal current
   Each gate draws about 215 uA instead of 200 uA, because a W 16 um tail passes more than
   eight times the W 2 um reference at the same vtail. The swing is unaffected, since the
   replica has the same tail. Power is 13.03 mW at tt_1v80_27C in the whole ``signoff run``,
   against 17 mW, so this is left as it is.

Unit array
----------

Segment nodes at different voltages
   With the switch widths scaled by weight, x0 sat 47 mV below x9 at tt, because the narrow
   1-unit switch has a threshold about 50 mV higher. The 1-unit and 4-unit switches were
   widened to 1.65 and 4.8 um from a Vgs sweep, which brings the spread to 3 to 4 mV.

Sel padding by gate area
   A dummy tied to avss stays inverted over the whole swing, while a switch is off for part
   of it, so equal area loads the sel net unequally. The dummy widths were set from the
   measured charge over a full swing instead, and all 24 sel nets now carry 69 to 71 fF.

Output capacitance
   With 230 fF of estimated wiring on each output the total came to 0.42 pF, because the
   switch drains and overlaps add about 0.19 pF. The wiring estimate was cut to 110 fF, for
   0.30 pF in all.

Layout
------

The unit array is drawn by ``layout/unit_array.py`` (``make gds``) and signed off on its own
by ``signoff run signoff/unit_array.toml``.

Dummy units kept by LVS
   The first ``signoff extract signoff/unit_array.toml unit_array`` found 690 devices in the
   layout against 552 in the schematic. The dummy units had their drain, both gates and their
   source on avss, but the diffusion between the two gates was left floating, so each of the
   138 dummy devices had one channel end on that node and netgen could not drop it as
   shorted. Each dummy now has a row of contacts on that diffusion, tied to avss in li. The
   active units are unchanged, and LVS matches 552 devices.

Implant gaps in the switch row
   The first ``signoff run signoff/unit_array.toml --only drc`` gave 18 nsdm.1 markers
   (0.38 um spacing), because every island of a switch block had its own nsdm and the
   islands are 0.4 um apart. Each block now has one nsdm rectangle over all its islands.

Full-scale row judged on the schematic
   With bias listed as a cell of the full_scale bench, ``signoff run
   signoff/unit_array.toml`` failed the row with "bias has no layout yet; met on the
   schematic". The bench deck now includes the bias, ota5 and unit_source schematics
   itself, so the only cell that signoff supplies is the extracted array.

Coupling between xk tracks
   With the tracks of a column at the minimum pitch of 0.46 um, ``signoff extract
   signoff/unit_array.toml unit_array`` gave 121 fF between x10 and x11 and 105 fF between
   x9 and x10. The tracks of a column are now spread over its whole channel, which brings
   these to 69 fF and 56 fF. What remains is mostly in the central columns, where up to
   seven tracks share the channel.

Inner probes on the extraction
   With the array's layout key (and parasitics = "c") in signoff/gasket_steer.toml,
   ``signoff sim signoff/gasket_steer.toml dac --corner tt_1v80_27C`` voids its run. The
   extraction is flat, so v(xdut.xarray.xu0_0.cs) and
   @m.xdut.xarray.xu0_0.xcas.msky130_fd_pr__nfet_01v8[vdsat] do not exist and none of the
   twelve cascode margins can be formed. v(xdut.xarray.x0) to x11 still work. In the
   extraction the middle node of the three single units is xu0_0_cs, xu1_0_cs and xu2_0_cs,
   that of every other unit is named from its position (net_60_6_44_2 for a unit of segment
   3), and the cascodes are numbered by Magic (X440 for the segment 0 unit, read as
   @m.xdut.xarray.x440.msky130_fd_pr__nfet_01v8[vdsat]), so these names move with any edit of
   the layout. The settling bench probes only top-level nets and runs on the extraction. The
   dac bench must move to such names, or to labelled nets, before the extraction can replace
   the schematic in the whole-DAC benches.

Bias and replica loop
---------------------

Divider tap
   The first divider took its tap after two segments (avdd/2), so the loop drove the replica
   drop to 0.94 V and the load left triode. The tap now sits after the first segment from
   avdd (3/4 avdd).

OTA gain
   An ota5 input pair at L 0.15 um has a gain of about 7.5, and the replica drop came out 21%
   high at ss_1v62_m40C. The pair is now at L 0.3 um (gain 37), and its NMOS mirror was widened
   to W 12 um, L 1.5 um because at W 4 um it left saturation with vload at 0.12 V. The OTA tail
   keeps 0.29 V of Vsd against a Vdsat of 0.11 V at ss_1v62_m40C.

Follower sinks in triode
   Follower sinks copied from the unit source (Vdsat near 0.26 V) sat at about 0.2 V of Vds at
   ss_1v62_m40C. They were replaced by W 1 um, L 2 um sinks at vtail.

Mirror errors from unequal Vsd
   The vtail branch carried 23 to 24 uA instead of 25 uA. Its PMOS was widened to W 26 um and
   the vcas branch's to W 8.5 um.

Zero-current state of the reference
   With vcas at zero every cascode is off and iref has no path. A cold start without help hung
   there. A long, narrow start-up nfet from iref into vcas fixes it, and it sits at Vgs = 0 once
   vcas is above vcs.

vcas generator
   A single narrow diode missed its target by 37 mV at ff_1v98_85C. A stack of three unit-sized
   devices at 8 uA tracks Vdsat of Mcs plus 0.05 V within 30 mV at every corner.

Benches
-------

Start-up reference
   The first startup run reported a reference of 0.60 mA at code 255. The operating point had
   left the slave latches balanced, because a hold loop has no preferred state. The bench now
   sets node guesses (.nodeset) on the register outputs for code 255, and the reference is
   2.040 mA at tt_1v80_27C.

Figures lost after resampling
   The first dac run printed no power or cascode margin, because ``linearize`` makes a new
   plot and the vectors computed before it were no longer in scope. Both figures are now
   printed before the resampling.

Model
-----

The model bench solves 13 operating points of the decoder, the array and the bias in one
ngspice run, so that every state of a sample shares the same mismatch draw. The segment
currents come from those states, and the DNL and INL from the transfer curve that they build.

Values split by solver messages
   The first mismatch run of the model bench (``signoff sim signoff/gasket_steer.toml model
   --corner tt_1v80_27C``) stopped at sample 5 because state 11 had no reading of q1. ngspice
   writes its gmin stepping notes unbuffered to stderr, and with both streams in one file a
   note landed inside a printed line (``qNote: Starting dynamic gmin stepping``). The bench now
   keeps the two streams in separate files (model_states.log and model_states.err) and looks
   for failures in both.

Load currents read to six digits
   The first version of the bench printed the load currents with ``echo``, which gives six
   significant digits, so In (about 2 mA) was read to 10 nA, about 0.1% of a unit. It now uses
   ``print``, which gives ten. With that change the DNL without mismatch at tt_1v80_27C
   (``signoff sim signoff/gasket_steer.toml model --corner tt_1v80_27C --samples 0``) went
   from 0.00075 to 0.00043 LSB, so part of the earlier figure was rounding.

unit_source defined twice
   The bench's netlist holds unit_source twice, once inside the schematic of unit_array and
   once as a cell of its own for the bias, and ngspice warns that it ignores the second
   definition. Both come from cells/unit_source.spice, so the warning is harmless. The bias
   needs its own copy, because the extracted unit_array will be flat and carry none.
