# unit_matching, attempt 3: a larger unit

**Change.** Mcs at W 2.2 um, L 4 um (8.8 um2 instead of 5.9 um2, the same W/L, so the same
overdrive and headroom), with the cascode widened to match, in cells/unit_source.spice only.

**Measured** at ss_1v62_m40C with `signoff sim signoff/gasket_steer.toml unit_match --corner
ss_1v62_m40C`, on a copy of the project:

| Samples | sigma/mean |
|---|---|
| 30 (the row's fixed seeds) | 1.114% |
| 300 | 0.895% |

**Why it fell short.** It meets the row, but the drawn array does not hold it. The unit's
diffusion already fills its 5.7 um pitch, so a 48% larger unit means a taller array, longer xk
tracks and more drain area on every xk node. The xk capacitance is what the full-scale
settling at ss_1v62_m40C is short of on the extraction, and the dnl and inl rows, which
carry the matching that the specification asks for, are met with margin by the present unit
(0.146 LSB of DNL and 0.148 LSB of INL at worst over five samples at ss_1v62_m40C on the
extracted array, `signoff sim signoff/gasket_steer.toml model --corner ss_1v62_m40C`). Not adopted.

## Where the row stands

The row estimates a sigma from 30 fixed samples, and such an estimate spreads by about 13%
(one standard deviation). On 300 samples the landed unit reads 1.078%, and two units on one
bias differ by 1.009% each (the bias's own mismatch adds about 8% of the variance). The 30
fixed samples read 1.346%, about 1.25 times the 300-sample figure, which a 30-sample estimate
reaches about one time in 30.

A later change to the bias (sixteen vcas stacks and a cascode in the replica, made for the
full-scale settling on the extraction) put 25 more devices ahead of the bench's unit, so the
kit hands that unit other random numbers. The row's 30 samples then read 1.072%, and 300
samples 1.005% (`signoff sim signoff/gasket_steer.toml unit_match --corner ss_1v62_m40C`).
The row is met again, but this is a new draw of the same unit, not better matching. The
three attempts above stay as the record of what moves the unit's spread and what does not.
