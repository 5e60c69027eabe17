# unit_matching, attempt 1: Mcs further from the triode edge

**Change.** The PMOS that feeds the eight vcas stacks (Xpcas in cells/bias.spice) widened from
W 73.5 um to W 95 um, which raises vcas and gives Mcs more Vds above its Vdsat. The idea was
that the cascode's threshold mismatch moves Vds of Mcs, and near the triode edge that moves
the unit's current.

**Measured** at ss_1v62_m40C with `signoff sim signoff/gasket_steer.toml unit_match --corner
ss_1v62_m40C`, on a copy of the project:

| Samples | sigma/mean |
|---|---|
| 30 (the row's fixed seeds) | 1.371% |
| 300 | 1.108% |

The landed bias gives 1.346% on the 30 samples and 1.078% on 300. An analysis copy of the
bench, with cascode gates driven 50 mV and 100 mV above vcas, gave 1.05% and 1.08% on 300
samples, so the cascode's share of the unit's spread is small.

**Why it fell short.** The spread comes from Mcs itself, and Vds does not change that. The
change also takes cascode margin that the slow, hot, low-supply crossing needs (0.046 V).
Not adopted.
