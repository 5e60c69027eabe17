# held_line_crossings, attempt 3: both, in moderation

**Change.** The swing of attempt 2 (tap at 5/7 of avdd) with part of the current shift of
attempt 1: main tail W 9 um and cross-coupled tail W 7 um (about 120 uA and 95 uA), in every
cml_gate and in the replica.

**Measured** on a copy of the project with `signoff sim signoff/gasket_steer.toml settling`
and `replica_loop` at the crossings named below:

| Crossing | Figure | Landed | Attempt | Needed |
|---|---|---|---|---|
| ss, 1.62 V, 85 C (`--corner ss_1v62_m40C --at temp=85`) | hazard_v (V) | 0.2698 | 0.3407 | 0.347 |
| ff, 1.62 V, 85 C (`--corner ff_1v98_85C --at vdd=1.62`) | hazard_v (V) | 0.272 | 0.3424 | 0.340 |
| ss, 1.62 V, 85 C | settling, full scale (ns) | 1.82 | 1.98 | 2.5 |
| ff, 1.98 V, -40 C (`--corner ff_1v98_85C --at temp=-40`) | load triode margin (V) | 0.018 | -0.053 | above 0 |

**Why it fell short.** The fast crossing is now met and the slow one misses by 6 mV, but the
larger swing pushes the loads out of triode at the fast, cold, high-supply crossing, where
vload sits highest. That trades one failing crossing for a worse one, so it is not adopted.

The held line needs about 85% of the swing that avdd/4 gives at 1.62 V, while all four of
its gate's inputs pass the crossing level at the same instant. The swing is bounded by the
triode loads at the fast, cold corner and by the 0.6 V limit, and the pair's current by the
need to turn the gate over at all. A swing that follows the switches' needs with temperature
rather than avdd, or a decoder in which a held line never sees inputs that move in opposite
directions, would be needed. Both change the architecture. The landed circuit keeps 0.270 V
(ss, 1.62 V, 85 C) and 0.272 V (ff, 1.62 V, 85 C), which steers more than 99% of the segment.
