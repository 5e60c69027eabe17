# settling10_full_scale, attempt 3: a cascode of half the width, with the 20 pF on vcas

**Change.** The 20 pF of attempt 2 on vcas, and the cascode of unit_source10 at W 1 um, L 0.5 um
instead of W 2 um, the width of the current source. Every 256-unit xk loses about half of its
cascodes' drain and gate-drain capacitance, about 130 fF of 1.1 pF.

**Why.** On the unit array deck of attempt 1, halving the estimated xk track capacitance took
the error 2.5 ns after the clock edge from 3.1 to 1.5 uA with the 20 pF in place: the xk
recovery scales with its capacitance, while its amplitude, the switch's gm times the dip, does
not. The track is an estimate until the array is drawn and cannot be taken down here, so the
cascode, the part of xk that the cell sets, is made smaller. At 2 uA the narrower cascode
needs more gate drive, but the cascode margin at ss_1v62_m40C rose from 0.199 V on cb0e444
to 0.217 V (`signoff run signoff/gasket_steer10.toml -j 4` on the commit that carries this
record). We did not break the change down.

**Measured** with `signoff sim signoff/gasket_steer10.toml settling10 --corner CORNER` on a
copy of the project, the cells of the commit that carries this record:

| Figure | cb0e444 tt / ss / ff | Attempt tt / ss / ff |
|---|---|---|
| full-scale settling (ns), limit 2.5 | 3.109 / 3.206 / 3.630 | 3.011 / 3.098 / 2.998 |
| midscale settling (ns), limit 2.5 | 2.496 / 2.401 / 2.593 | 2.392 / 2.299 / 2.493 |
| kick (uA), limit 1 | 0.635 / 0.818 / 0.686 | 0.630 / 0.804 / 0.684 |
| error 2.5 ns after the 0-to-1023 clock edge at tt (uA) | 8.1 | 4.1 |

**Why it fell short.** Midscale settling now holds at every corner, where it missed at
ff_1v98_85C, but the full-scale step is still 0.5 to 0.6 ns over. After 2.5 ns its error
decays with a time constant near 0.6 ns, and the falling-edge kick of up to 0.8 uA comes on top
of it, so the step needs an error below about 1.2 uA by the falling edge, three times less
than this attempt gives. That needs either an xk of a third of its estimated capacitance or a
sel crossing high enough that xk does not dip, which is a change of the buffer shared with the
8-bit DAC. Adopted, since it meets the midscale row everywhere; the full-scale row stays in
signoff/pending with 2.998 to 3.098 ns.
