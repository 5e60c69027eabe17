# settling10_full_scale, attempt 1: keep-alives on the buffer cascodes and 20 pF more on vcas

**Change.** Two changes together, on a copy of the project. In cml_buffer, an nfet of W 0.5 um,
L 1 um from each cascode source (below_y, below_yb) to avss, gate on the buffer's tail line,
about 6 uA each, so that the off side's cascode stays out of deep subthreshold. In bias10, ten
nfet capacitors of W 47 um, L 5 um (about 20 pF) from vcas to avss.

**Why.** A deck of the unit array and bias10 alone, its sel nets driven by the sel waveforms of
line 12 recorded in the settling10 run at tt_1v80_27C, gave the same full-scale settling as the
whole DAC (2.99 against 3.11 ns). In it every xk dips by about 70 mV at the crossing of its
sel pair, vcas dips 7 mV through the cascodes' gate-drain capacitance and pulls every
cascode's source after it, and the high sel net creeps back by 0.7 mV over a nanosecond.
20 pF on vcas halved the error at 2 ns in that deck (19.0 to 8.0 uA). The creep was taken for
the off side's cascode source charging through a cascode in deep subthreshold.

**Measured** with `signoff sim signoff/gasket_steer10.toml settling10 --corner tt_1v80_27C`
on the copy, against the same bench on the cells of commit cb0e444:

| Figure | cb0e444 | Attempt |
|---|---|---|
| full-scale settling (ns), limit 2.5 | 3.109 | 4.007 |
| midscale settling (ns), limit 2.5 | 2.496 | 3.778 |
| kick (uA), limit 1 | 0.635 | 8.850 |
| error 2.0 ns after the 0-to-1023 clock edge (uA) | 27.0 | 12.4 |
| error 2.5 ns after it (uA) | 8.1 | 2.8 |

**Why it fell short.** The error before the falling clock edge fell to a third, but the
falling-edge kick rose fourteen times. We take the cause to be the off side of each buffer: with its
cascode conducting, it passes the clocked gate's handover at the falling edge on to the sel
net, where before the cascode's source took it up. We did not probe the buffer's nodes to
confirm it. The keep-alives are not adopted. Attempt 2 keeps the 20 pF alone.
