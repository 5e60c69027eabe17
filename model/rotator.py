"""Reference model of msb_rotator: the LFSR, the pointer and the rotated MSB segments."""

import numpy as np

BITS = 15
PERIOD = 2**BITS - 1
SEED = 0x0001
SEGMENTS = 3


class RotatorError(ValueError):
    pass


def count(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise RotatorError(f"step count {n!r} is not a whole number >= 0")
    return int(n)


def lfsr_states(n, seed=SEED):
    """s[k] after k rising edges from reset, s[k+1] = (s[k] << 1 | s[k][14] ^ s[k][13]) & 0x7fff."""
    n = count(n)
    if not 0 < seed <= PERIOD:
        raise RotatorError(f"seed {seed!r} must be a non-zero 15-bit state")
    states = np.empty(n, dtype=np.int64)
    state = int(seed)
    for k in range(n):
        states[k] = state
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & PERIOD
    return states


def lfsr_bits(n, seed=SEED):
    """b[k] = s[k][14]."""
    return (lfsr_states(n, seed) >> 14) & 1


def pointers(rand_en, n=None, seed=SEED):
    """p[k] after k rising edges from reset, p[0] = 0 and p[k+1] = (p[k] + 1 + b[k]) mod 3.

    rand_en is one flag for the whole run, or one flag per cycle (as sampled at the rising edge
    that ends the cycle). A low flag loads p = 0 instead of the step.
    """
    enable = np.asarray(rand_en)
    if enable.ndim > 1 or not np.all((enable == 0) | (enable == 1)):
        raise RotatorError("rand_en must be 0 or 1 in every cycle")
    if enable.ndim == 0:
        enable = np.full(count(n), bool(enable))
    elif n is not None and count(n) != enable.size:
        raise RotatorError(f"{enable.size} rand_en flags for {n} cycles")
    bits = lfsr_bits(enable.size, seed)
    p = np.zeros(enable.size, dtype=np.int64)
    for k in range(enable.size - 1):
        p[k + 1] = (p[k] + 1 + bits[k]) % SEGMENTS if enable[k] else 0
    return p


def segments_on(v, p):
    """m[..., i] = (i - p) mod 3 < v for segment i = 0, 1, 2 (m0, m1, m2)."""
    v = np.asarray(v)
    p = np.asarray(p)
    for name, values, top in (("v", v, 3), ("p", p, 2)):
        if not np.issubdtype(values.dtype, np.integer) or np.any((values < 0) | (values > top)):
            raise RotatorError(f"{name} must be an integer in 0..{top}")
    i = np.arange(SEGMENTS)
    return (((i - p[..., None]) % SEGMENTS) < v[..., None]).astype(np.int64)


def period(states):
    """Steps until the first state comes back, or 0 if it never does."""
    states = np.asarray(states)
    again = np.flatnonzero(states[1:] == states[0])
    return int(again[0]) + 1 if again.size else 0
