# settling10_full_scale, attempt 2: 20 pF more on vcas alone

**Change.** On a copy of the project, bias10 gains ten nfet capacitors of W 47 um, L 5 um
(about 20 pF) from vcas to avss, and nothing else changes. The channel is kept at 5 um so that
the capacitors charge within tens of picoseconds.

**Why.** In attempt 1 the same capacitors, with the keep-alives, took the error 2.5 ns after the
clock edge from 8.1 to 2.8 uA before the kick spoilt the run. On the unit array deck they cut
vcas's dip at the full-scale edge from 7 mV to 1.4 mV.

**Measured** with `signoff sim signoff/gasket_steer10.toml settling10 --corner tt_1v80_27C`
on the copy:

| Figure | cb0e444 | Attempt |
|---|---|---|
| full-scale settling (ns), limit 2.5 | 3.109 | 3.041 |
| midscale settling (ns), limit 2.5 | 2.496 | 2.472 |
| kick (uA), limit 1 | 0.635 | 0.635 |

**Why it fell short.** The gain is 70 ps. Without the keep-alives the error 2.5 ns after the
edge is set by the recovery of the xk nodes themselves, which vcas does not reach: each
256-unit xk carries about 1.1 pF (700 fF of it the estimated track), charged back by its
switch with a time constant near 0.2 ns after a dip that the sel crossing sets. Adopted as part
of attempt 3.
