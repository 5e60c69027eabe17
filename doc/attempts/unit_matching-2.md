# unit_matching, attempt 2: vcas raised further

**Change.** As attempt 1, with Xpcas at W 120 um, for more Vds on Mcs still.

**Measured** at ss_1v62_m40C with `signoff sim signoff/gasket_steer.toml unit_match --corner
ss_1v62_m40C`, on a copy of the project:

| Samples | sigma/mean |
|---|---|
| 30 (the row's fixed seeds) | 1.382% |
| 300 | 1.120% |

**Why it fell short.** Same cause as attempt 1. The unit's current follows the threshold of
Mcs, not the operating point of its cascode. Not adopted.
