# held_line_crossings, attempt 1: more current in the cross-coupled pair

**Change.** In every cml_gate and in the replica half of the bias block, the cross-coupled
pair's tail went from W 6 um to W 8 um and the main tail from W 10 um to W 8 um (about 107 uA
each, the same 215 uA in all), so the pair holds a line harder while its inputs pass the
crossing level together. The swing is unchanged, because the low side still carries the sum.

**Measured** with `signoff sim signoff/gasket_steer.toml settling --corner ss_1v62_m40C --at
temp=85` on a copy of the project:

| Figure | Landed | Attempt |
|---|---|---|
| hazard_v (V), needs 0.347 | 0.2698 | 0.3069 |
| line delays (ns) | 0.757 to 0.762 | 0.880 to 0.885 |
| settling, full scale (ns) | 1.82 | 1.96 |
| line_skew (ps) | 5.1 | 5.0 |

**Why it fell short.** The margin rose by 37 mV, 40 mV short of the need. A gate only turns
over while its main tail carries more than the pair's tail, and with both at W 8 um the two
differ only by their drain voltages, so a mismatch sample can leave a gate stuck. Moving more
current into the pair is therefore not open. Not adopted.
