# held_line_crossings, attempt 2: a larger swing

**Change.** The replica divider in cells/bias.spice set its tap at 5/7 of avdd instead of 3/4
(the three lower res_high_po segments at L 50 um instead of L 60 um), so every gate swings
about 2/7 of avdd instead of 1/4. The gates are unchanged.

**Measured** on a copy of the project with `signoff sim signoff/gasket_steer.toml settling
--corner ss_1v62_m40C --at temp=85` and `signoff sim signoff/gasket_steer.toml replica_loop
--corner CORNER`:

| Figure | Landed | Attempt |
|---|---|---|
| hazard_v at ss, 1.62 V, 85 C (V), needs 0.347 | 0.2698 | 0.3214 |
| settling, full scale, same crossing (ns) | 1.82 | 1.91 |
| replica drop at ss_1v62_m40C (V) | 0.4225 | 0.480 |
| load triode margin at ss_1v62_m40C (V) | 0.114 | 0.044 |
| replica drop at ff_1v98_85C (V) | 0.487 | 0.555 |

**Why it fell short.** The margin rose by 52 mV, 25 mV short of the need. The swing cannot
rise much further: at ff_1v98_85C it already stands at 0.555 V against the 0.6 V limit on
decoder swing, and the triode margin of the loads shrinks by about as much as the swing grows.
Not adopted.
