"""Static output of the DAC from its twelve segment currents."""

import numpy as np

GROUPS = 4
LINES = 3 * GROUPS
CODES = 256
WEIGHTS = np.repeat(4 ** np.arange(GROUPS), 3)

# code zero, then the values 1, 2 and 3 in each group alone
STATE_CODES = np.array([0] + [value << (2 * group) for group in range(GROUPS) for value in (1, 2, 3)])


class ModelError(ValueError):
    pass


def lines(code):
    """s_k[n]: line 3g + 0, 1, 2 of group g is t1 = OR, t2 = the upper bit, t3 = AND."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is out of range")
    s = np.zeros(LINES)
    for group in range(GROUPS):
        upper = (code >> (2 * group + 1)) & 1
        lower = (code >> (2 * group)) & 1
        s[3 * group : 3 * group + 3] = (upper | lower, upper, upper & lower)
    return s


def line_table(codes=range(CODES)):
    """s_k[n] for every code n, one row a code."""
    return np.array([lines(int(code)) for code in codes])


def state_currents(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != STATE_CODES.shape:
        raise ModelError(f"{name}: {values.size} states, expected {STATE_CODES.size}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: non-finite state current")
    return values


def segment_currents(ip_states, in_states):
    """I_k,p, I_k,n and the idle currents from the DC states at STATE_CODES.

    Every state obeys Ip = S I_p + idle_p and In = (1 - S) I_n + idle_n, which gives 13
    equations in 13 unknowns for each output. idle_p is what outp carries with every line
    off, and idle_n what outn carries with every line on.
    """
    ip_states = state_currents(ip_states, "Ip")
    in_states = state_currents(in_states, "In")
    s = line_table(STATE_CODES)
    ones = np.ones((STATE_CODES.size, 1))
    solution_p = np.linalg.solve(np.hstack((s, ones)), ip_states)
    solution_n = np.linalg.solve(np.hstack((1 - s, ones)), in_states)
    return solution_p[:LINES], solution_n[:LINES], solution_p[LINES], solution_n[LINES]


def static_output(i_p, i_n, idle_p=0.0, idle_n=0.0, codes=range(CODES)):
    """Ip[n] = sum_k s_k[n] I_k,p + idle_p and In[n] = sum_k (1 - s_k[n]) I_k,n + idle_n."""
    s = line_table(codes)
    ip = s @ np.asarray(i_p, dtype=float) + idle_p
    in_ = (1 - s) @ np.asarray(i_n, dtype=float) + idle_n
    return ip, in_


def tone_codes(cycles, samples):
    """Codes of a full-scale sine of `cycles` periods in `samples` samples.

    The quarter-sample phase keeps every sample off a rounding tie at mid-scale.
    """
    if samples < 4 or not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not a tone below fs/2")
    if np.gcd(int(cycles), int(samples)) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples repeat within the record")
    n = np.arange(samples)
    half = (CODES - 1) / 2
    return np.rint(half + half * np.sin(2 * np.pi * cycles * (n + 0.25) / samples)).astype(int)


def differential(i_p, i_n, idle_p=0.0, idle_n=0.0):
    """Ip - In at every code."""
    ip, in_ = static_output(i_p, i_n, idle_p, idle_n)
    return ip - in_
