Design notes
============

Each entry is a failure met while designing the first transistor version, with its cause and
the fix that went in. Figures come from stand-alone ngspice runs, of one block or of a copy
of a bench deck, unless a ``signoff`` run is named.

Register and decoder
--------------------

The entries of this section up to "Tails above their nominal current" were written for the
decoder that ran from the landed first circuit to commit 8b3aa4f, in which eight slave
latches fed twelve unclocked OR gates. They are kept for their figures. The first entry below
describes the decoder that replaced it.

Line delays that depend on the kind of group step
   With unclocked gates fed by the slave latches, an OR or AND line turned about 80 ps late in
   one direction and 50 ps early in the other when only one bit of its group moved, against
   its timing when both moved. The parallel side's pull depends on how many of its inputs are
   on while their edges still move, so sizing could not remove it. ``signoff sim
   signoff/gasket_steer.toml steps --corner CORNER`` on that decoder printed a
   group_step_skew_ps of 132.4, 128.1 and 139.6 ps at tt_1v80_27C, ss_1v62_m40C and
   ff_1v98_85C, and the transistor tones lost their third harmonic to it.

   Decoding now happens in the register's slave stage. Each line has its own clocked gate
   (cml_gate), a CML latch whose track side is the OR stack and whose hold side is a
   cross-coupled pair, fed by the eight master latches. Its inputs settle half a period
   before the rising clock edge, and the edge alone decides when the line turns. A CML buffer
   (cml_buffer) after each clocked gate drives the switch pair. The register keeps its CMOS
   input stage, its clock drivers and the eight masters. The gates' cross-coupled pairs, the
   slaves, the slave filters and the decoder's dummy inputs are gone.

Clocked gates at the switches
   The first version drove the sel nets from the clocked gates directly. It gave 26.6 ps of
   group-step spread at tt_1v80_27C, but the handovers of the latch reached the switches.
   While the latch holds, its track node floats about 0.4 V above its operating level, and at
   the rising clock edge the tail pulls it down with current taken from the low output, which
   rose by 0.18 V. Held lines fell to 0.288 V of sel difference. At the falling edge the hold
   node does the same by 0.22 V, and the low sel nets moved the output by 27 uA (3.4 LSB)
   through the off switches' gate-drain capacitance, so full-scale settling read 3.6 ns. A
   capacitor from ckb to the track node (18 fF) and one from ck to the hold node (8 fF) made
   the rising-edge dip worse (0.22 V), because ckb falls slowly and the track device turns on
   before the capacitor has moved the node. A CML buffer between the clocked gate and the
   switch pair does not pass a move of its input's low level, and with it held lines stay at
   0.44 V at tt_1v80_27C.

Stack middle node on the track node
   With the buffer in place the spread was 23.6 ps, and a line that turned on a step of the
   upper bit alone came 16 to 20 ps after one that turned on the lower bit alone. The series
   side's lower device then conducts and ties the stack's middle node to the track node,
   which has more capacitance to discharge at the edge. Masters at twice the current did not
   change it (22.7 ps), so the input edges were not the cause. The series side is now two
   stacks of half the width in opposite order, so the same capacitance hangs on the track
   node whichever single bit is on.

Track node keep-alive
   A sink on the track node, beside the one on the hold node, keeps the track side
   conducting a little while the latch holds, so its node moves less at the edge. A W 3 um
   sink cut the spread at tt_1v80_27C from 23.6 to 15.6 ps and a W 5 um sink to 14.1 ps. The
   track side then steers that current by the new data while the latch holds, which the
   buffer does not pass. At W 5 um (about 40% of the tail) the hold pair lost its state at
   ss, 1.62 V, 85 C, about 1.5 ns after the falling edge, and the settling bench found no
   midscale step (``--corner ss_1v62_m40C --at temp=85``). The sink is now W 2 um (about 25
   uA) and the hold pair W 4 um, which hold there with a spread of 22.8 ps.

Rise and fall balance of the clocked gate
   A line turns on through the parallel side and off through the series side. With both
   inputs on, the parallel side was 10 to 14 ps faster. Parallel inputs of W 6 um over an
   always-on device of W 3 um make one input nearly as strong as two, and the spread at
   tt_1v80_27C came to 13.5 ps in a copy of the step deck. What is left is mostly the steps
   in which every line turns at once (0 to 255, 255 to 0), early when they rise and late when
   they fall.

Clocked gate loads out of triode
   The clocked gate's loads (W 3.15 um) were sized for avdd/4 at 165 uA, before the track
   keep-alive was added. With both keep-alives the low side carries about 190 uA, the low
   load leaves triode, and the gate's own outputs swing 0.91, 0.89 and 1.00 V at tt_1v80_27C,
   ss_1v62_m40C and ff_1v98_85C (a copy of the steps deck with the gate outputs saved). Only
   the buffer reads them, and the buffers' sel swing stays at 0.43 to 0.49 V, so no row moves,
   but the clocked gate is not the triode-loaded CML stage that the buffer is. The loads are
   now W 3.75 um and the gate is rebuilt around them (see the entries that follow).

Every stage at avdd/4
   The masters, the clocked gates and the buffers now all swing about avdd/4 with their loads
   in triode, on the one vload that the buffer replica sets. Each load is sized for its own
   low-side current, the tail plus the keep-alive that the low side carries: W 2.35 um per
   size unit in the master (2.1 before) and W 3.75 um in the clocked gate (see the last entry
   of this group). The dac bench
   prints the least and largest settled swing of every kind of stage and the least triode
   margin of its conducting loads, and the rows stage_swing (0.3 to 0.6 V) and
   stage_triode_margin (above 0 V) hold them at every corner. With the changes of the
   following entries, ``signoff sim signoff/gasket_steer.toml dac --corner CORNER`` gives
   masters 0.395, 0.434 and 0.516 V, clocked gates 0.397, 0.442 and 0.493 V and buffers 0.423,
   0.455 and 0.487 V at ss_1v62_m40C, tt_1v80_27C and ff_1v98_85C (least swing of each kind),
   and triode margins of 0.123 to 0.191 V.

   The loads alone were not enough. The four entries below are the failures met on the way,
   and the kick row (kick_ua of the settling bench, at most 1 uA, half an LSB of a 10-bit DAC
   of the same full scale) is the figure that they were judged by.

Kick of the clocked gate at avdd/4
   With the gate loads at avdd/4 (W 3.95 um, masters at 2.3 um per size unit) and nothing
   else changed, the move of Ip - In after the falling edge at code 0 grew from -1.3 to
   +2.6 uA at ss_1v62_m40C and from -0.4 to +2.4 uA at tt_1v80_27C (copy of the settling
   deck held at code 0 with the data changing). The low output of the clocked gate jumped by
   120 to 150 mV at each clock edge. At the handover the track half's stack nodes move by
   about 0.17 V and carry more capacitance than the hold pair's single node, so the charges
   of the two halves no longer cancel at the outputs. A buffer fed with 0.45 V of swing also
   passes more of a move of its input's low level than one fed with 0.9 V.

   Extra capacitance of 15 to 60 fF on the hold node balanced one edge and not the other, and
   the balance moved with the corner (0.77 to 1.03 uA). The hold half is now a copy of the
   track half, the same stacks of the same devices, with its gates driven by the gate's own
   outputs. The tail then lands on the same structure at each edge, and the charge that one
   half takes is the charge that the other gives back.

Hold half that lost its state
   The first copy of the track half used the old W 3 um series devices. In the gate bench it
   lost its state at ss_1v62_m40C and at ff_1v98_85C, both at 1.62 V and 85 C. At avdd/4 the
   OR stack with W 3 um series devices and a W 3 um always-on device also leaked when hot,
   and the high side sagged by 17 mV (about 7% of the swing). The off side's Vgs is the swing
   less the stack's own drop, which is large at W 3 um. With W 6 um for every stack device
   and for the always-on device both halves steer cleanly there.

Track keep-alive steered by the next word
   The track keep-alive of W 2 um (about 25 uA) is steered by the next word while the gate
   holds, and once that word differs it pulls current from the high output. The buffer
   passed that at avdd/4, and the settling bench at tt_1v80_27C printed data-change kicks of
   9 to 17 uA. A copy of the deck at ff_1v98_85C flipped one line (247 uA), and the dac and
   steps benches at ff_1v98_85C gave 45 code errors and 302 ps of group-step
   spread. That run also had weaker clock pull-downs (below), and which of the two changes
   caused the ff failure was not separated. Without a track keep-alive the idle track node
   floats and is pulled down slowly at the rising edge (kicks of about 1.5 uA). A sink of
   W 0.5 um, L 1 um (about 6 uA) is kept, and the hold keep-alive is W 2 um (about 25 uA).

vtail bounce into the buffers
   The clock edges pull vtail down by about 5 mV, and the buffers' tails shared it. 1 nF on
   vtail in a copy of the deck changed the kick by about 1.9 uA, which located the path. The
   buffers now have their own tail line, vtail_buffer, from a mirror device of their own in
   the bias block (W 26 um, L 0.5 um, with its own decoupling), and the replica's tail sits on
   the same line. In the copy of the deck at ss_1v62_m40C the kick went from -1.49 to
   0.96 uA.

   Weaker final clock pull-downs in the register (W 1.5 and 2.5 um instead of 4 um), which
   raise the crossing of ck and ckb, cut the bounce in the gate bench, but with the split
   tail line W 1 um and W 2.5 um gave the same kick. The drivers stay at W 4 um.

Buffer input leak when hot
   At avdd/4 the buffer's off input leaked 2.8 uA at ss_1v62_m40C run at 85 C, against
   0.2 uA at -40 C (operating point). Behind the W 8 um cascode the on input sat in triode
   (Vds 0.08 V), so it needed a high Vgs, and the off input, only the swing below it, was not
   far enough off. Inputs and cascodes of W 24 um, with the same devices in the replica, cut
   the kick at the hot and low-supply crossings from 4 to 6 uA to about 0.4 uA (copies of the
   settling deck at code 0). W 16 um gave 0.47 to 0.58 uA at the three corners, but 1.07 uA
   at ss_1v62_m40C run at 85 C and 0.76 uA at ff_1v98_85C run at 1.62 V.

   The wider buffer loads the clocked gate three times as much and puts more drain
   capacitance on the sel nets. Full-scale settling went from 1.20 to 1.22 ns to 1.46 to
   1.50 ns over the corners, still inside 2.5 ns, and the 400 MS/s stretch figure at
   tt_1v80_27C from 1.19 ns (met) to 1.44 ns, which misses its 1.25 ns. W 12 um cascodes
   behind the W 24 um inputs (and in the replica) gave 1.38 ns there and a kick of 1.08 uA
   (``signoff sim signoff/gasket_steer.toml settling --corner tt_1v80_27C`` on a copy of the
   project), so they were not kept. The stretch row gates nothing and stands unmet.

Clocked gate load out of triode when fast and cold
   With loads of W 3.65 um the clocked gate swung 0.54 V at ff_1v98_85C run at -40 C, and
   its low load had a triode margin of -0.013 V while the buffer's, whose replica sets vload,
   had 0.020 V (``signoff sim signoff/gasket_steer.toml dac --corner ff_1v98_85C --at
   temp=-40``). In an operating point of the dac deck the gate's low side carries 190 uA
   there against the buffer's 213 uA, but 187 against 221 uA at ss_1v62_m40C run at 85 C,
   where the gate's tail has only 0.39 V across it. So one load width cannot give the gate
   the buffer's swing at both crossings. Wider loads lower the gate's swing everywhere, and
   a lower swing leaves the buffer's off input less far off, so the kick grows at the hot
   crossing. On copies of the project, W 3.9 um gave a margin of 0.055 V at the cold
   crossing with kicks of 1.05 uA there and 1.23 uA at the hot one, and W 4.0 um gave
   0.077 V with 1.09 and 1.85 uA. A wider clock pair raises the gate's tail node at the hot
   crossing, but at W 5 um it moved the gate's swing there by only 3.6% in the operating
   point, so it was not tried further. Loads of W 3.75 um give a margin of 0.016 V and a kick
   of 0.98 uA at the cold crossing, and a kick of 0.63 uA at the hot one. The row
   stage_triode_margin_cold holds the margin at the cold crossing in CI.

Unit matching after the replica change
   The replica in the bias lost four devices with the gate's cross-coupled pair, which
   reshuffles the mismatch draws of the unit_match bench once more. Its 30 fixed samples at
   ss_1v62_m40C read 0.965% (``signoff sim signoff/gasket_steer.toml unit_match --corner
   ss_1v62_m40C --samples 30``), against 1.072% before. This is the same unit, not better
   matching. The avdd/4 stages of commit 840d3ba changed the replica and the buffers' bias
   again, and the whole CI run on commit 603ddd9 reads 1.072% once more, on the same unit.

Falling-edge kick at the output
   The first full-scale settling run (``signoff sim signoff/gasket_steer.toml settling``,
   tt_1v80_27C) gave 2.74 ns against 2.5 ns, although the output had settled by 1.3 ns. At
   the falling clock edge each slave latch passes from track to hold, and its hold node has
   to fall by about 0.4 V. It borrows the tail current to do so, and the low output jumps by
   60 to 90 mV for about 100 ps. Through the decoder gates this lifts the high sel level by
   about 1 mV, every xk node follows its on switch, and the charge on the xk capacitance
   moved the total output current by up to 0.5 LSB at 2.7 ns. Faster or slower clock drivers,
   a wider hold pair and more decoupling on vtail, vload, vcs and vcas did not help. About
   70 fF of gate capacitance on every slave output (nfet W 4 um, L 2 um) and a clock pair of
   half the width, which halves the hold node's charge, brought the kick to about 0.36 LSB at
   ss_1v62_m40C, and full-scale settling to 1.61 to 1.76 ns over the corners in the whole
   ``signoff run`` of the first circuit. Note that this reduced the cause rather than
   removing it.

   The filter later had to shrink, because slow q edges deepen the dip of a held line (see
   below). Without it the kick came back at every corner (full-scale settling 2.80 ns at
   ss_1v62_m40C, with the slave at 250 uA). A keep-alive sink of 12 uA per size unit (nfet
   W 1 um, L 1 um at vtail) on the hold node of cml_latch holds that node near its operating
   point while the latch tracks. With it, a filter of half the area (W 4 um, L 1 um, about
   35 fF) keeps the kick inside the band. A quarter of the area (L 0.5 um) did not.

Falling-edge kick on the extracted array
   With the array's extraction in the benches, ``signoff sim signoff/gasket_steer.toml
   settling --corner CORNER`` gave full-scale settling of 2.72, 2.81 and 1.71 ns at
   tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C against 2.5 ns. The output had settled by about
   2.4 ns and then left the band 0.3 ns after the falling clock edge, by 0.50 to 0.58 LSB at
   codes 0 and 255 alike and by about 0.1 LSB at 127 and 128. This is the kick above. In a
   copy of the deck at ss_1v62_m40C the slave's hold node fell 0.17 V and its tail dipped
   0.14 V at the handover, the low q output rose 45 mV for about 100 ps, the high sel level
   rose 0.9 mV and every xk node followed it. The extraction carries about three times the
   estimated xk capacitance (334 to 373 fF on each 64-unit track), so the same kick now
   moved the output three times as far. At midscale the segments sit on both sides and the
   charge cancels.

   We looked for where the kick enters the gates. Replaying the recorded q and vtail
   waveforms into one cml_gate that drives a 64-unit switch pair gave 0.86 mV on the high
   sel level from the q outputs alone and 0.31 mV from vtail alone, which the latch tails
   pull down by 4 mV through their gate-drain capacitance. The q part passes through the
   gate-drain capacitance of the off input devices, whose drains were y and yb. Fixes in the
   register did less. Three times the keep-alive brought the full-scale figure to 1.78 ns
   but opened the q swing from 0.56 to 0.98 V, slowed every line by 150 ps and cut hazard_v
   at ss_1v62_m40C from 0.294 to 0.274 V. A capacitor of 2 fF per size unit from ck to the
   hold node only cut the peak from 0.58 to 0.44 LSB.

   Each side of cml_gate now reaches its output through an nfet with its gate at avdd
   (W 8 um, the same drain area as the inputs that it replaces), and the replica in the bias
   has the same cascode, so the swing is unchanged. In the replay the high level then moves
   0.23 mV, nearly all of it from vtail, and at code 0 the kick at the output falls from
   0.50 to 0.17 LSB. The line delays grew by about 50 ps.

   The cascode made the high sel level approach its final value more slowly. The source of
   a cascode that turns off floats up by about 0.4 V on subthreshold current drawn from the
   output, and 4.8 ns after a step the high level still sat 0.15 mV low (0.07 mV before).
   That took gain_drift_lsb at ss_1v62_m40C from 0.0997 to 0.1075 (``signoff sim
   signoff/gasket_steer.toml dac --corner ss_1v62_m40C``). Most of that figure is the shift
   that steady switching pumps into vcas (0.66 mV) and vcs (0.11 mV), so vcas now comes from
   sixteen stacks at 128 uA instead of eight at 64 uA. This cut the vcas shift to 0.46 mV
   and the figure to 0.084, for 0.12 mW. A small sink on each cascode source (W 0.42 um,
   L 4 um at vtail) also removed the slow approach, but it opened a path from vtail into the
   high level again and gained only 0.003 LSB, so it was left out.

   The settling bench now sets node guesses for code 0 on the register outputs and the sel
   nets, as the dac and startup benches do for code 255. Without them the operating point
   of the cascoded gates came out half steered, and the first clock edge threw every xk
   node and left the full-scale output drifting by about 0.5 LSB through the steps.

   The figures after the change, from ``signoff sim signoff/gasket_steer.toml BENCH
   --corner CORNER`` on the extraction, with the figures before in parentheses:

   =============  ===============  ===========  ============  ===============  ==========
   Corner         full scale (ns)  midscale     line skew     hazard_v (V)     gain drift
                                   (ns)         (ps)                           (LSB)
   =============  ===============  ===========  ============  ===============  ==========
   tt_1v80_27C    1.742 (2.717)    1.521        16.7 (26.8)   0.3195 (0.3156)  0.068
   ss_1v62_m40C   1.708 (2.809)    1.472        14.8 (24.5)   0.2983 (0.2940)  0.084
   ff_1v98_85C    1.805 (1.713)    1.573        21.9 (34.1)   0.3410 (0.3395)  0.062
   =============  ===============  ===========  ============  ===============  ==========

   Power at tt_1v80_27C is 15.39 mW (15.28 mW before). The 400 MS/s stretch figure at
   tt_1v80_27C went from 1.59 to 1.68 ns, and that row stays unmet. At the two hot,
   low-supply crossings of the note on held lines below (``--corner ss_1v62_m40C --at
   temp=85`` and ``--corner ff_1v98_85C --at vdd=1.62``) the extraction gives hazard_v of
   0.270 and 0.272 V, line skew of 5 and 19 ps and settling within 1.83 ns.

   The 25 devices added to the bias change the mismatch draws of the unit in the unit_match
   bench (see Unit matching after the bias change). Its 30 fixed samples at ss_1v62_m40C now
   read 1.072% (1.346% before) and 300 samples read 1.005% (1.078% before, same seed). That
   difference is within the spread of such estimates, so we do not read it as better
   matching.

Slow falling sel edges
   The falling sel edge takes about 1.0 ns from 10 to 90%, twice the rising one. At the low
   level the triode load at L 0.15 um is close to saturation (about 4.7 kOhm small-signal
   against 1.3 kOhm at the high level). The slow tail lies below the point where a switch is
   fully steered, so settling still meets its rows. No fix was made, and the rise and fall
   delays per line type are printed by the settling bench for the model.

Unequal line delays
   The OR cell turned a line on through one side and off through the other. Its parallel side
   (two W 4 um devices on the tail) won against the series side (two W 8 um devices in series)
   when all four inputs sat at the crossing level, and the series side also had to pull the
   tail node down by the extra Vgs of its stack. The settling bench printed t1 rise 0.548 ns,
   fall 0.710 ns and t3 rise 0.711 ns, fall 0.549 ns, a skew of 170 ps at tt_1v80_27C (155 ps
   at ss_1v62_m40C and 209 ps at ff_1v98_85C) in ``signoff sim signoff/gasket_steer.toml
   settling --corner CORNER``. This note first said 30 to 90 ps, which no run had printed.
   Because the skew changes sign with the slope of the signal, it is second-harmonic
   distortion of the differential output.

   Both sides are now two-high stacks. The parallel pair sits on an always-on nfet with its
   gate at avdd, so the tail node hardly moves when the current changes sides. With that
   device as wide as the series ones (W 8 um) the skew fell only to 100 ps, because a device
   with its gate at avdd is stronger than one at the crossing level. At W 4 um the gate was
   balanced (21 ps) and at W 5 um the skew is 24 to 34 ps over the corners (see the table in
   the design review), against 40 ps.

Held lines dip at a group code 1 to 2 step
   At 127 to 128 the top group goes from 1 to 2, so d7 rises while d6 falls and the OR line
   (t1) and the AND line (t3) keep their state. Every gate input passes the crossing level at
   the same moment, which is exactly the point where the C1 balance puts the trip point, so
   the more evenly a gate trips, the deeper a held line dips. No register skew helps both
   lines, because t1 needs the rising bit first and t3 the falling bit first, and ordering
   the edges that way is the same thing as a line skew.

   The settling bench prints hazard_v, the least sel difference of a held line over every
   step. The landed circuit gave 0.236, 0.222 and 0.262 V at tt_1v80_27C, ss_1v62_m40C and
   ff_1v98_85C. We compare it with the sel difference that steers 99.9% of a 64-unit segment
   into one side (a leak of 1/16 LSB). A DC sweep of one 64-unit segment (64 unit sources,
   the W 60 um switch pair with drains at avdd, and the real bias block) with the switch
   gates at avdd - avdd/8 +- dV/2 gives 0.307, 0.267 and 0.338 V at the three corners (0.226,
   0.198 and 0.249 V for 99%). So the held lines were not fully steered at any corner.

   Balancing the gate alone made it worse (0.094 V at tt_1v80_27C with the always-on device
   at W 4 um). What fixed it, measured on copies of the settling deck at tt_1v80_27C:

   * a cross-coupled pair (W 16 um, 80 uA) on y and yb, taken out of the main tail, which
     holds the output while the inputs sit balanced: from 0.094 V without it to 0.156 to
     0.246 V with pairs of 40 to 80 uA and W 2 to 16 um;
   * a faster slave latch, 250 uA instead of 150 uA, because the dip lasts as long as the q
     edges take to leave the crossing level: about 0.03 V more;
   * half the register filter, with the hold keep-alive above to keep the kick down: about
     0.02 V more;
   * the always-on device at W 5 um rather than W 4 um, which spends about 10 ps of the
     skew budget on favouring the side that holds a line: about 0.01 V more.

   The figures with everything in are in the design review table. The three held_line rows
   hold hazard_v above the 99.9% voltage of their corner.

Held lines at the hot, low-supply crossings
   Hot silicon needs more sel difference to steer 99.9% of a segment, and a 1.62 V supply
   gives the least swing. The same sweep needs 0.347 V at ss, 1.62 V, 85 C and 0.340 V at
   ff, 1.62 V, 85 C, while ``signoff sim signoff/gasket_steer.toml settling --corner
   ss_1v62_m40C --at temp=85`` and ``--corner ff_1v98_85C --at vdd=1.62`` print hazard_v of
   0.273 and 0.279 V (line skew 10 and 32 ps, settling within 1.79 ns). The held line still
   steers more than 99% there (0.249 and 0.251 V), but not 99.9%. Three attempts are
   recorded in doc/attempts/held_line_crossings-1..3.md: more current in the cross-coupled
   pair (0.307 V), a swing of 2/7 of avdd (0.321 V), and both in moderation (0.341 V at ss
   and 0.342 V at ff, 1.62 V, 85 C). The last meets the fast crossing, but its swing takes
   the loads out of triode at ff, 1.98 V, -40 C (margin -0.053 V), so none was adopted and
   the case stays listed as open. With the clocked decoder the held lines reach 0.410 and 0.402 V at these
   two crossings, and the case is closed (doc/corner_crossings.rst).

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
   against 17 mW, so this is left as it is. With the cross-coupled pairs (whose current comes
   out of the same W 16 um of tail), the 250 uA slaves and the keep-alive sinks it is
   15.28 mW (``signoff sim signoff/gasket_steer.toml dac --corner tt_1v80_27C``).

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
   schematic". The same happened with the bench as a plain deck, because the configuration
   then supplied unit_source (listed for LVS) to the bias as a schematic cell. The bench is
   now a command (benches/array_full_scale.py) that includes the bias, ota5 and unit_source
   schematics itself as the bench's fixture, so the only cell that signoff supplies is the
   extracted array.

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
   the layout. The settling bench probes only top-level nets and runs on the extraction as it
   is. The dac bench is now a command bench (benches/dac_bench.py) that reads the array from
   the netlist of each run, takes the first cascode on each xk (gate on vcas) and its source
   net, and writes those names into the deck in place of the schematic's, so the cascode
   margin is formed on the extraction too.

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

vcas recovery and gain drift
   In a copy of the dac deck with 30 full-scale toggles after the operating point, the
   code-255 output fell by about 8 uA (0.5 LSB) over the first 160 ns at ss_1v62_m40C, and
   the dac bench, whose code check took its endpoints at 15 and 20 ns, read such a drift as
   INL. The copy showed the cause. The operating point rested the slave latches balanced,
   with every sel net near mid-swing and every xk node low. The first clock edge threw all
   xk nodes up, their cascodes' gate-drain capacitance kicked vcas up by 6.3 mV, and vcas
   took about 200 ns to come back, because one stack at 8 uA drives it through about
   19 kOhm against 2.7 pF of cascode gates. A kit capacitor would only have
   slowed the recovery further. With the register held at code 255 at the operating point
   (see Benches), the landed bias still moved the output by 1.4 uA (0.09 LSB) over 165 ns of
   activity, and it was still moving at 300 ns.

   vcas now comes from eight stacks in parallel at 64 uA, which cuts its source impedance to
   about 2.4 kOhm. The PMOS that feeds them had to be W 73.5 um rather than 8 x 8.5 um to keep
   vcas where the single stack put it (1.180 V at ss_1v62_m40C), since the cascode margin
   depends on it. On the same toggling copy, vcas then settles 0.46 mV above its operating
   point within 60 ns and the code-255 output 0.93 uA (0.06 LSB) above. The dac bench prints
   gain_drift_lsb between code 255 at 5 ns and at 310 ns.

   To see the long-run value we ran a copy of the final dac deck at ss_1v62_m40C outside CI
   with 100 full-scale toggles after the operating point (1 us). The code-255 output settles
   0.98 uA (0.061 LSB) above its 5 ns value by 165 ns, vcas 0.60 mV and vcs 0.05 mV above
   their operating points, and none of the three moves further between 325 ns and 1 us
   (under 0.01 uA). So the 310 ns of the bench see the whole shift.

Replica of the new gate
   The replica now copies the low side of a gate with one parallel input on: the W 4 um input
   over the W 5 um always-on device on a W 10 um tail, and the cross-coupled device on its
   own W 6 um tail, both into the replica load. A replica with the old single input on a
   W 16 um tail would sit its tail at a different Vds from the gates' and set the swing
   a few percent off.

   The two thin margins of the corner crossings moved a little with this. The load's triode
   margin is 0.018 V at ff, 1.98 V, -40 C (0.021 V before) and 0.042 V at ss, 1.98 V, -40 C,
   with 80 degrees of phase margin (``signoff sim signoff/gasket_steer.toml replica_loop
   --corner ff_1v98_85C --at temp=-40`` and ``--corner ss_1v62_m40C --at vdd=1.98``). The
   cascode margin at ss, 1.62 V, 85 C is 0.046 V (0.052 V before), with no code error and a
   gain drift of 0.031 LSB (``signoff sim signoff/gasket_steer.toml dac --corner
   ss_1v62_m40C --at temp=85``).

Benches
-------

Balanced gates at the initial point
   At ff, 1.98 V, -40 C the dac bench found 9 code errors and a gain drift of 0.98 LSB on the
   clocked decoder (``signoff sim signoff/gasket_steer.toml dac --corner ff_1v98_85C --at
   temp=-40``). Despite the nodesets, gmin stepping had landed on the balanced state of the
   holding gates, so every sel pair sat near mid-swing. The first clock edge threw every xk
   node, vcs and vcas moved by 1.5 and 7.7 mV, and vcs, behind its filter, took about 150 ns
   to return. The clocked benches now include benches/first_code.spice, whose .ic lines hold
   the master, gate and sel outputs at the first code while the initial point is solved. The
   same run then gives no code error and 0.042 LSB of drift. The start-up bench leaves the file
   out, because it starts from a dead supply with uic.

Reference driven past the supply in the start-up run
   With the clocked decoder the planted fault startup_device_missing was no longer caught:
   without its start-up device the DAC still reached its output within 2.1 to 4.8 us of the
   supply ramp (the whole run of .ci/run on commit fc8d200). A copy of the run at
   ss_1v62_m40C showed why. The bench fed iref from an ideal 40 uA source, which with the
   bias dead drove iref, and through the filter vcs, up to 11.7 V, until the junctions let
   the cascodes turn on. That path is the bench's, not the chip's. The start-up bench now
   feeds iref through a PMOS mirror from avdd, so iref cannot rise above the supply. Without
   the start-up device the output then stays at zero at every corner, and with it the DAC
   starts in 0.91, 2.01 and 1.16 us at ff_1v98_85C, ss_1v62_m40C and tt_1v80_27C
   (``signoff sim signoff/gasket_steer.toml startup --corner CORNER``). The mirror's output
   sits at another Vds than its diode, so the reference is 1 to 2% off 40 uA in this bench,
   and the bench compares the output with its own operating point.

Start-up reference
   The first startup run reported a reference of 0.60 mA at code 255. The operating point had
   left the slave latches balanced, because a hold loop has no preferred state. The bench now
   sets node guesses (.nodeset) on the register outputs for code 255, and the reference is
   2.040 mA at tt_1v80_27C.

Figures lost after resampling
   The first dac run printed no power or cascode margin, because ``linearize`` makes a new
   plot and the vectors computed before it were no longer in scope. Both figures are now
   printed before the resampling.

Unit matching after the bias change
   With the eight vcas stacks and the new replica, the unit_matching row read 1.346% on its
   30 fixed samples at ss_1v62_m40C, against 1.3% and the 1.072% of the landed bias
   (``signoff sim signoff/gasket_steer.toml unit_match --corner ss_1v62_m40C --samples 30``).
   The kit draws mismatch per device in netlist order, so 24 more devices in the bias ahead of
   the unit hand the unit other random numbers. On 300 samples the unit reads 1.078%, and the
   landed bias 0.994%. The two differ by 8%, about 1.4 times the standard error of their
   difference, while a 30-sample estimate has a spread of about 13%. vcs and the reference
   units are unchanged, and vcas sits where it did. This row is open: we left the bench and
   the row as they are rather than look for a netlist order whose 30 draws pass.

Operating point with balanced gates
   The cross-coupled pairs make every gate bistable too, so an operating point with node guesses
   on the register outputs alone still left the gates half steered (0.63 mA at code 255). The
   dac and startup benches now also set guesses on all 24 sel nets for code 255. At
   ff_1v98_85C that was still not enough: Newton gave up after its default 100 iterations,
   gmin stepping found the balanced state, and the startup reference came out at 0.60 mA
   (``signoff sim signoff/gasket_steer.toml startup --corner ff_1v98_85C``). With itl1 = 1000
   Newton reaches the code-255 state from the guesses (2.041 mA). The guesses and the
   itl1 option sit in benches/dac_fixture.spice, and each bench picks its first code with
   first_high (1 for code 255 in dac and startup, 0 for code 0 in settling).

Start-up reference in the wrong state when fast and hot
   With every stage at avdd/4 the startup bench's reference came out at -0.665 mA at
   ff_1v98_85C, and both start-up rows failed there (the whole run of .ci/run on commit
   ad746f0). Its reference was a plain operating point on the nodesets alone. Newton gave up
   on them within its 1000 iterations, and gmin stepping left eight of the twelve clocked
   gates (lines 0, 1, 3, 4, 6, 7, 9 and 10) low where they should be high. The same deck
   converged straight to 2.017 mA when ngspice ran it without the ngbehavior=hsa that signoff
   sets, so the guesses had only been good enough by chance. Guesses on the five bias lines as
   well made it converge at ff_1v98_85C but sent the tt_1v80_27C and ss_1v62_m40C references
   to -0.70 and -0.45 mA. A dc sweep of the clock from low to high in steps of vdd/40 went
   through gmin stepping at each of its points at ff_1v98_85C and had not passed 1.09 V when
   its 15 minute limit stopped it. Commit 603ddd9 closed the high outputs onto avdd by
   switches at the operating point, but the specification allows no ideal switch on the IP's
   nodes, so that was taken out again.

   The bench now takes its reference from a 50 ns run on a steady supply whose initial point
   is held at code 255 by the .ic lines of benches/first_code.spice, as in the other DAC
   benches. Then alterparam sets first_hold to 0, which ramps the sources from 0 and sets
   every .ic to 0 V, and reset rebuilds the deck for the start-up run with uic. The references
   are 2.0044, 1.9842 and 2.0170 mA, and the DAC starts in 1.17393, 2.10032 and 0.922093 us
   at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C (``signoff sim signoff/gasket_steer.toml
   startup --corner CORNER``), the same start-up times to six digits as with the switches, so
   the held nodes start the run at 0 V as before. With the fault startup_device_missing
   applied to a copy, the references are the same and the output stays at zero at all three
   corners (time_us 6.1). Should the reset not take, the run would start on a full supply and
   pass without proving any start-up, so the bench prints no figure when its supply starts above
   1 mV. In a copy without the alterparam line both start-up rows failed as unmeasured at
   tt_1v80_27C ("the run began at 1.8 V of supply").

Code check and gain drift in one run
   The dac bench starts at code 255 from the operating point, runs 22 full-scale toggles, then
   the 39 codes of the code check, and ends with 0 and 255 at 305 and 310 ns. These last two
   are the endpoints of the code check, taken where the bias has settled, and the final 255
   is also the late sample of gain_drift_lsb. The run is 310 ns instead of 210 ns. It saves
   only the output, the supply current, the 24 sel nets, the twelve xk and cs nodes and the
   cascodes' Vdsat, where it used to save every node. A run whose endpoints span less than
   4 uA a code counts every code as missed.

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

Register drivers of the wrong size
   The model bench's transparent latches were still size 1.5 after the register's slaves went
   to size 2.5, so the decoder saw slightly different input levels from the ones it sees in
   the DAC. They are now size 2.5. The worst DNL and INL at ss_1v62_m40C over the five samples
   did not move in the printed digits (INL 0.152651 LSB at sample 4, ``signoff sim
   signoff/gasket_steer.toml model --corner ss_1v62_m40C --samples 5``), because the gates
   regenerate their inputs.

A fault check that reran the whole model
   The planted fault weak_gate_swing shows in the DC states alone, yet it was caught by the
   dnl row, so the fault check ran the whole model bench, with its .ac, .noise and
   transient, at 15 mismatch samples. The bench now takes ``--static``, which solves the 13
   DC states alone and prints the figures that come from them. The bench model_static runs
   it, and its row dnl_systematic holds the DNL without mismatch at ss_1v62_m40C to 0.05
   LSB. Mismatch gives the DNL a sigma of about 0.15 LSB there, which puts the dnl row's 0.5
   LSB at 3.4 sigma, and a systematic part of 0.05 LSB still leaves 3 sigma. ``signoff sim
   signoff/gasket_steer.toml model_static --corner ss_1v62_m40C`` prints 0.00022 LSB
   (0.00029 and 0.0010 LSB at tt_1v80_27C and ff_1v98_85C). With the fault applied to a copy
   it prints 39.1 LSB, because the t2 line of the 64-unit group holds a sel difference of
   0.053 V against 0.425 V, and its segment carries 237 uA of 506 uA. A run takes about 27 s
   with or without the fault.

Model's dynamic part
--------------------

The model bench runs two decks for each sample. The first holds the 13 DC states, an .ac after
each of them and a .noise at code 128 with noiseless loads, all on the decoder, the extracted
array and the bias, and gives the segment currents, the output capacitance of each segment and
the white current noise. The second is the steps bench (benches/steps.sp) on the whole DAC,
clocked at 200 MS/s while every group steps through 0 1 0 2 0 3 2 3 1 3 0. It gives the rise and
fall delay of every line for each kind of group step, timed from the rising clock edge, and the
rising and falling step shapes of its 0 to 255 and 255 to 0 steps. From all of these the model
builds the continuous output of a coherent tone. With ``--static`` only the DC states of the
first deck are run.

The two decks of one sample do not share one mismatch draw. ngspice draws per device in netlist
order, and the two netlists differ, so in a mismatch sample the line delays and step shapes come
from the whole DAC's own draw at that seed, while the currents, the capacitance and the noise
come from the first deck's draw.

Output admittance read in common mode
   The first .ac drove outp and outn with equal test currents in phase. In a stand-alone copy
   of the deck at tt_1v80_27C without mismatch, outp read 252 fF at code 192 this way, 298 fF
   with outn undriven and 345 fF with outn driven in antiphase. The two outputs couple through
   the off switches and the xk nodes, so the reading depends on what the other output does.
   The DAC's outputs swing in antiphase, so the bench now drives outn at 180 degrees. The
   output capacitance then moves from about 240 to 380 fF over the codes at tt_1v80_27C.

Two-point .ac sweep
   ``ac lin 2 10meg 100meg`` returned a single frequency point, and every index into the
   second point failed. ``ac dec 1 10meg 100meg`` gives both points.

Points that fall on a change
   The first version of the waveform formed the offset of a grid point from a line's change in
   two ways, one for the delayed square wave and one for the step shape, and the two rounded
   differently for a point that fell exactly on a change. The ideal model, whose SFDR must equal
   that of the 8-bit codes alone, then failed its own coherence check. Both now use the same
   expression.

Line delay set by the group step
   The first dynamic model gave each line one rise and one fall delay, read on the 0 to 255
   steps, where both inputs of every OR and AND gate switch together. Its tone spectra showed
   only the spurs of the 8-bit codes, 6 to 10 dB below the third harmonic of the transistor
   tones (doc/tone_record.rst). A gate turns over later when only one input moves, and in a
   tone most changes of t1 and t3 come from the group steps 0 to 1 and 2 to 3, where only the
   lower bit moves. The bench now steps every group through 0 1 0 2 0 3 2 3 1 3 0, and the
   model gives t1 and t3 a delay for a step of the lower bit, of the upper bit and of both. At
   tt_1v80_27C without mismatch the line delays then spread by 70 ps instead of 13 ps, the
   model's SFDR at 18.95 MHz went from 66.8 to 59.1 dBc, and at the record's 19.53 MHz from 61.6
   to 58.1 dBc, with the third harmonic now the largest spur as on transistors (``signoff sim signoff/gasket_steer.toml model --corner tt_1v80_27C
   --samples 0``). The worst of the five samples at ss_1v62_m40C went from 56.8 to 53.8 dBc at
   18.95 MHz.

   These delays were read through the transparent latches of the model fixture, which kept every
   analysis of a sample in one deck and on one mismatch draw. The clocked register makes the
   pattern dependence stronger. A scratch copy of the model bench, whose fixture sources carried
   the 25-cycle tone for 256 samples instead of the step pattern, gave a third harmonic of
   -64.5 dBc at tt_1v80_27C without mismatch, against -51.4 dBc for the whole DAC with
   its clocked register, so the model still misses part of it (see doc/tone_record.rst).

Line delays from the clocked DAC
   Once every line had its own clocked gate, delays read through transparent latches no longer
   described the circuit. In the DAC a line is launched by the clock edge from inputs that
   settled half a period earlier, while through the latches it followed the data edge, and the
   model printed an SFDR near 49 dBc at tt_1v80_27C. The model bench now takes its delays and
   step shapes from the steps bench on the whole DAC, as described at the top of this section.
   The steps deck writes Ip - In next to the clock and the sel pairs, and each full-scale step
   shape is timed from the clock edge that launches it plus the line delay weighted by the
   segment currents. The transient left the first deck, and with it the step sources of
   benches/model_fixture.spice. The step_error_lsb figure, which compared the full-scale step of
   the transient with the span of the DC states, is no longer printed, because in a mismatch
   sample those two come from different draws.

   Runs of ``signoff sim signoff/gasket_steer.toml model --corner CORNER --samples 0``, two at
   a time:

   ============  =========  =========  =================  =================  ================  =========  =============
   corner        DNL (LSB)  INL (LSB)  SFDR 19 MHz (dBc)  SFDR 90 MHz (dBc)  line delays (ps)  skew (ps)  wall time (s)
   ============  =========  =========  =================  =================  ================  =========  =============
   tt_1v80_27C   0.00030    0.00022    66.79              63.72              412.0 to 428.4    16.3       154
   ss_1v62_m40C  0.00022    0.00017    66.79              63.71              449.8 to 469.3    19.4       138
   ff_1v98_85C   0.0011     0.00088    66.79              63.71              397.2 to 412.4    15.2       160
   ============  =========  =========  =================  =================  ================  =========  =============

   The skew is the spread of the model's delay tables, in which a delay measured twice is
   averaged. The steps bench run on its own prints group_step_skew 16.35 ps at tt_1v80_27C and
   19.44 ps at ss_1v62_m40C, exactly what model.steps reads from the model bench's clocked runs
   (16.61 ps at ff_1v98_85C). The ideal 8-bit codes alone give 66.85
   and 63.66 dBc on the same grid, so at these corners the model sits at the limit of the codes,
   and its largest spurs (23.6 and 1.0 MHz) are those of the codes. The transistor tones of the
   tone record of that time were run before the gates were clocked; the entry below compares
   the model with tones of the present circuit.
   ``signoff sim signoff/gasket_steer.toml model_static --corner ss_1v62_m40C`` still runs the
   DC states alone, in 13 s, and prints a DNL of 0.00022 LSB.

   With mismatch, ``signoff sim signoff/gasket_steer.toml model --corner ss_1v62_m40C --samples
   5 -j 2`` took 557 s. The worst of the five samples gives a DNL of 0.157 LSB (sample 2), an
   INL of 0.161 LSB, and an SFDR of 62.9 dBc at 18.95 MHz and 58.4 dBc at 90.04 MHz (both
   sample 4). Mismatch spreads the line delays much more than the corners do. The model's skew
   is 34 to 50 ps over the five samples, and in sample 4 every change of the steps pattern
   together spans 51.4 ps, beyond the 40 ps that the group_step_skew row holds without
   mismatch. That sample also has the lowest SFDR.

Harmonics of the current step
   The tone record on commit 06f9e6c (runs on commit 231fd0a) puts the model within 1.1 dB of
   the transistor SFDR at the three corners, at 19.53 and 89.84 MHz, and at four mismatch
   samples, but both figures are set by spurs of the 8-bit codes. Its harmonics table shows
   that the model misses two harmonics: the transistors' H5 at 19.53 MHz is -63.7 to -64.2 dBc
   against the model's -67.6 to -70.3 dBc, and their H3 at 89.84 MHz is -59.9 to -61.7 dBc
   against -73.8 to -91.3 dBc. The cause is not the line timing. A scratch copy of the
   tt_1v80_27C tone deck at 25 cycles that also saved the sel nets puts every class of line
   change within 3.9 ps of the model's delay table. The two records part only in the first
   half of each period. The model shapes every line's change with the full-scale step, scaled
   to the line's current, so whatever makes a single line's current step differ from the
   full-scale one is missing. Not fixed. The tone record and the datasheet give the estimate
   that follows from it: the model's SFDR rows read about 2 to 4 dB high without mismatch,
   against limits 12 dB or more below the worst sample.

Rotator
-------

The rotator of the 10-bit version is rtl/msb_rotator.sv. Icarus runs it against
model/rotator.py in benches/logic_bench.py, flow/run.sh takes it through the kit's stock
OpenROAD flow on sky130_fd_sc_hd, flow/spice_netlist.py writes the routed netlist as SPICE of
the kit's cells with the wire capacitance of the flow's extraction, and benches/rotator.sp runs
that netlist into two 8-bit input registers. The
entries below were met on the way. The trial flows were run on scratch copies of the RTL and
of flow/config.mk, and their folders were not kept.

Pointer on the falling edge
   The architecture registers the pointer p on the falling edge of clk, so that m2..m0 settle
   in the half period before the register's masters close at the rising edge. The flow could
   not close that half period at ss_n40C_1v60 with the 5% derate. The worst setup slack was
   -1.59 ns with a binary pointer, -0.59 ns with a one-hot pointer, and -0.22 and -0.31 ns
   with hot[0] stored inverted. The path was 0.63 ns of clock tree, 1.06 ns from clock to Q
   of sky130_fd_sc_hd__dfrtn_1, 0.5 ns through two gates and 0.35 ns through the output
   buffer. Other clock-tree settings and an explicitly inverted clock changed nothing, since
   Yosys folds the inverter back into dfrtn_1.

   The pointer now moves on the rising edge, while the masters hold, and has a whole period
   to reach m2..m0. Its changes must then come after the masters have closed. Stand-alone
   decks of the 8-bit register show how close to the edge that is: at ss_1v62_m40C the
   register takes a change of d7 made 0.10 ns before the rising 50% point at the clk pin and
   misses one made 0.05 ns before it, and at ff_1v98_85C it misses a change made right at the
   edge. The register's hold time is therefore at most zero, and the architecture's concern
   of a 0.1 to 0.2 ns hold does not arise. flow/constraint.sdc asks for m2..m0 to stay put
   until 0.3 ns after the rising edge and to arrive 0.1 ns before it. The flow bench gives
   0.5882 and 1.3543 ns of setup slack and 0.6179 and 0.1459 ns of hold slack at the slow and
   fast corners (``signoff sim signoff/gasket_steer10.toml logic_flow --corner tt_1v80_27C`` on
   d19879c),
   and the rotator bench on transistors holds the same windows (rotator_setup, rotator_hold).

Set flip-flop slower
   With a one-hot pointer, reset loads hot = 001, and hot[0] first took a set flip-flop
   (sky130_fd_sc_hd__dfstp). In the slow Liberty it is about 0.5 ns slower from clock to Q
   than the reset flip-flop dfrtp, and it set the worst path. hot[0] is now stored inverted
   in a reset flip-flop (not_hot_0), so reset clears all three.

Delay cells at the ports
   Left to itself, the flow's buffer_ports step put delay cells on the ports, which
   lengthened the paths from d9 and d8 in the half period. BUFFER_PORTS_ARGS in flow/config.mk
   names sky130_fd_sc_hd__buf_2 for both inputs and outputs.

Idle window on the last clock edge
   The rotator bench reads the idle current over the last 5 ns of the run, once clk, rst_n,
   d9 and d8 have been still for a while, and it fails if one of them crosses mid-supply
   after the start of that wait. The clock stays high after its last rising edge, 15 ns
   before the end. With a wait of 10 ns the still window began exactly on that edge, the
   edge's crossing fell a rounding step inside it, and the bench failed at every run. It
   waits 8 ns, so the window begins 2 ns after the last edge. The logic and flow benches
   first carried time-outs in seconds of their own; they were removed, and signoff's time-out
   of each bench stands alone.

10-bit bias
-----------

bias10 keeps the scheme of the 8-bit bias on the 2 uA unit_source10 (W 2 um, L 14 um). Its
reference is twenty units, eight units feed the PMOS mirror (16 uA, as before), and the vcas
stacks use devices of four times the unit's W/L at four times its current, so they keep the
8-bit's 128 uA and source impedance. The entries below were met on stand-alone decks of bias10
with a lumped load of 1023 units on vcs and vcas (about 160 pF on vcs) and a 1 us supply ramp,
before the whole-DAC start-up bench existed.

vcas left behind by the 160 pF on vcs
   With the 8-bit start-up device (an nfet diode from iref into vcas) and the first charger on
   vcs, vcas sat between 0.13 and 0.5 V for 4 us at tt_1v80_27C. During that time the whole
   40 uA of iref went through the filter into vcs, which rose to 1.43 V against 0.89 V in
   operation. When vcas finally came up the array drew 11 mA, and the output was still more
   than 1% off at the end of the 12 us run. A W 2 um, L 1 um diode in place of the W 0.42 um,
   L 4 um one changed little. The cause is the filter current, which holds iref only about
   0.2 V above the slowly charging vcs, so the diode can lift vcas to about vcs - 0.35 V at
   most, where every cascode is barely on. In the 8-bit bias vcs charges in tens of
   nanoseconds and iref is free to rise.

   The start-up now watches the PMOS mirror instead. While the mirror carries no current a
   weak nfet (Xpulldown) holds the node started low, and two pfets pull vcs and vcas up from
   avdd. Once the sinks run, a copy of the mirror (Xsense) lifts started to within 20 to
   60 mV of avdd and both pfets are off. A detector on vcs alone would also miss the dead
   state in which vcs stands high with vcas at zero, which a slow supply ramp can leave. The
   8-bit start-up diode was removed, so the vcas charger (Xcharge_cascode) is the one device
   without which the bias never starts.

Slow approach to the operating point
   With Xsense at 16 uA, five times Xpulldown, the chargers let go at vcs = 0.69 V and the
   output came within 1% 8.3 us after the supply's 90% point at tt_1v80_27C. The last part
   of the approach has a time constant of the vcs load times the filter resistance plus
   1/gm of the reference, about 160 pF x (4.6 kOhm + 4.7 kOhm) = 1.5 us. Xsense is now 8 uA,
   two to three times Xpulldown over the corners, so the chargers let go about 0.1 V below
   the operating point, and the filter is W 1.41 um instead of 0.35 um. The lumped deck then
   settles in 5.2 to 5.3 us at all three corners. The filter still gives a corner near
   1 MHz with the 160 pF, below the 8-bit's 4 MHz.

Pull-down model failure at -40 C
   A W 0.42 um, L 20 um nfet at ss_1v62_m40C made the operating point fail (every node NaN),
   and the uic start of the transient stopped at its first time step. Two or four such devices
   in series failed the same way. W 0.5 um, L 20 um and W 0.42 um, L 15 um solve, and
   Xpulldown is W 0.5 um, L 20 um.

10-bit settling
---------------

Full-scale settling of 3.1 ns against 2.5 ns
   The first whole 10-bit DAC on commit cb0e444 settled the 511-to-512 step in 2.50, 2.40 and
   2.59 ns and the 0-to-1023 step in 3.11, 3.21 and 3.63 ns at tt_1v80_27C, ss_1v62_m40C and
   ff_1v98_85C (``signoff sim signoff/gasket_steer10.toml settling10 --corner CORNER``), where
   the 8-bit DAC settles its full-scale step in 1.46 to 1.50 ns to its own band of 4 uA. The
   10-bit band is 2 uA of a 4.09 mA step. A deck of unit_array10 and bias10 alone, each sel pair
   driven by the waveforms of line 12 recorded in the tt run, settled in 2.99 ns, so the array
   and its bias set the tail, not the register or decoder. In it every xk dips by about 70 mV
   while its sel pair crosses and is charged back by its switch with a time constant near
   0.2 ns. Each 256-unit xk carries about 1.1 pF, 700 fF of it the estimated track of a 32 x 32
   array, against the 350 fF of the 8-bit's extracted 64-unit segment. The dip also reaches
   vcas through 1023 cascode gate-drain capacitances (7 mV), and the cascodes' sources follow
   it. 20 pF more on vcas and a cascode of half the width brought midscale settling to 2.30 to
   2.49 ns at the three corners, and full-scale settling to 3.00 to 3.10 ns, which stays
   missed (doc/attempts, settling10_full_scale-1.md to -3.md).

Keep-alives in the buffer cascodes raise the kick
   A 6 uA keep-alive on each cascode source of cml_buffer, meant to stop the high sel net's
   slow creep of 0.7 mV, took the falling-edge kick at code 0 from 0.64 to 8.85 uA at
   tt_1v80_27C. With its cascode conducting, the off side passes the clocked gate's handover to
   the sel net. The keep-alives were removed, and cml_buffer, which the 8-bit DAC shares, is
   unchanged.

10-bit benches
--------------

Eight whole 10-bit runs do not fit in memory
   Each ngspice run of the whole 10-bit DAC takes about 2.7 GB, and a rotator bench, with the
   rotator's 154 standard cells and three latches, about 1.2 GB, so the memory follows the count
   of transistor instances more than the run's length. With
   the eight runs of the every-code target side by side and four benches of a signoff run, the
   kernel killed three of the every-code runs (ngspice exited with -9) on a machine of 24 GB.
   The every-code target and the 10-bit configuration in ``make signoff`` now run six benches
   at a time.

Settling run's operating point at ff, 1.98 V, -40 C
   ``signoff sim signoff/gasket_steer10.toml settling10 --corner ff_1v98_85C --at temp=-40`` on
   8b7c16a stopped at the bench's 60 minutes inside the operating point: dynamic gmin stepping
   failed and true gmin stepping had not ended. The run shared the machine with a CI run, and it
   was not repeated, so whether it converges given more time, or needs more .ic lines in
   benches/first_code10.spice, is not known. Not fixed; the crossing stands in
   ``signoff/pending`` under crossings10.
