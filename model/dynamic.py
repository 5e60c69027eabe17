"""Continuous output of the DAC: segment currents, output admittance, line delays, step shapes and noise.

The differential output is built line by line. Each change of line k at sample n adds
(s_k[n] - s_k[n-1]) (I_k,p + I_k,n) h(t - nT - d) to Ip - In, with the line's own delay d
and the step response h of the direction of the change, both measured on transistors. The
code-dependent output capacitance of each side then delays that side's changes a little
more, and white current noise from .noise is added as an estimate.
"""

import json
from dataclasses import asdict, dataclass, field, fields

import numpy as np

from model import settling, static

LINES = static.LINES

# Which bits of a line's group changed. The delay of t1 and t3 can depend on which bits of
# their group moved, so each carries a delay for every kind of group step.
KINDS = ("lower", "upper", "both")
DIRECTIONS = ("rise", "fall")


@dataclass
class Parameters:
    """One corner and mismatch sample, in A, S, F, s and A/sqrt(Hz).

    The admittance terms follow the currents: Y_p[n] = sum_k s_k[n] (Y_k,on - Y_k,off) + idle,
    where the idle term holds sum_k Y_k,off and the rest of the output node, and Y_n the same
    with 1 - s_k[n]. Only the capacitance acts on the waveform. The conductance is already in
    the segment currents, because the DC states that give them were solved with the loads in
    place, and it is kept as a record of the run.
    """

    period: float
    load_resistance: float
    segment_p: list
    segment_n: list
    idle_p: float
    idle_n: float
    conductance_p: list
    conductance_n: list
    conductance_idle_p: float
    conductance_idle_n: float
    capacitance_p: list
    capacitance_n: list
    capacitance_idle_p: float
    capacitance_idle_n: float
    rise_delay: list
    fall_delay: list
    step_rise_time: list
    step_rise: list
    step_fall_time: list
    step_fall: list
    noise_density: float = 0.0
    notes: dict = field(default_factory=dict)

    def save(self, path):
        with open(path, "w") as stream:
            json.dump(plain(asdict(self)), stream, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as stream:
            table = json.load(stream)
        names = {item.name for item in fields(cls)}
        if not isinstance(table, dict) or set(table) != names:
            raise static.ModelError(f"{path}: unknown or missing fields")
        parameters = cls(**table)
        parameters.check()
        return parameters

    def check(self):
        """Refuse a record that is incomplete, non-finite or out of its range."""
        for name in ("segment_p", "segment_n", "conductance_p", "conductance_n", "capacitance_p",
                     "capacitance_n"):
            values = vector(getattr(self, name), name)
            if values.shape != (LINES,):
                raise static.ModelError(f"{name}: {values.size} values, expected {LINES}")
        for name in ("period", "load_resistance", "idle_p", "idle_n", "conductance_idle_p", "conductance_idle_n",
                     "capacitance_idle_p", "capacitance_idle_n", "noise_density"):
            if vector([getattr(self, name)], name).shape != (1,):
                raise static.ModelError(f"{name} is not one number")
        if not (self.period > 0 and self.load_resistance > 0 and self.noise_density >= 0):
            raise static.ModelError("period and load must be positive and the noise density not negative")
        for direction in ("rise", "fall"):
            delays = delay_table(self, direction)
            if np.any(delays < 0) or np.any(delays >= self.period):
                raise static.ModelError(f"{direction}_delay: every delay must lie within one period")
        for direction in ("rise", "fall"):
            step_response(self, direction)


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def vector(values, name):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise static.ModelError(f"{name} is not numeric") from None
    if result.ndim != 1 or not np.all(np.isfinite(result)):
        raise static.ModelError(f"{name}: not a finite vector")
    return result


def delay_table(parameters, direction):
    """Delays of one direction, one row for each kind of group step. A single row serves every kind."""
    name = f"{direction}_delay"
    try:
        table = np.asarray(getattr(parameters, name), dtype=float)
    except (TypeError, ValueError):
        raise static.ModelError(f"{name} is not numeric") from None
    if table.ndim == 1:
        table = np.tile(table, (len(KINDS), 1))
    if table.shape != (len(KINDS), LINES) or not np.all(np.isfinite(table)):
        raise static.ModelError(f"{name}: shape {table.shape} or non-finite, expected {len(KINDS)} by {LINES}")
    return table


def step_kinds(codes):
    """Index into KINDS of each group's change from the previous code, for every line, or -1."""
    codes = np.asarray(codes, dtype=int)
    changed = codes ^ np.roll(codes, 1)
    kinds = np.full((codes.size, static.GROUPS), -1)
    for group in range(static.GROUPS):
        bits = (changed >> (2 * group)) & 3
        kinds[bits == 1, group] = KINDS.index("lower")
        kinds[bits == 2, group] = KINDS.index("upper")
        kinds[bits == 3, group] = KINDS.index("both")
    return np.repeat(kinds, 3, axis=1)


def step_response(parameters, direction):
    """Time from the line's own switching instant, and the fraction of the change completed."""
    time = vector(getattr(parameters, f"step_{direction}_time"), f"step_{direction}_time")
    shape = vector(getattr(parameters, f"step_{direction}"), f"step_{direction}")
    if time.size < 4 or time.shape != shape.shape:
        raise static.ModelError(f"step_{direction}: {time.size} times against {shape.size} values")
    if np.any(np.diff(time) <= 0) or not time[0] < 0 < time[-1]:
        raise static.ModelError(f"step_{direction}: time must rise through zero")
    return time, shape


def segment_terms(p_states, n_states):
    """Twelve line terms and an idle term for each side from the 13 states, as for the currents."""
    return static.segment_currents(p_states, n_states)


def node_capacitance(parameters, codes):
    """C_p[n] and C_n[n] at the output nodes for each code."""
    s = static.line_table(codes)
    cap_p = s @ np.asarray(parameters.capacitance_p) + parameters.capacitance_idle_p
    cap_n = (1 - s) @ np.asarray(parameters.capacitance_n) + parameters.capacitance_idle_n
    return cap_p, cap_n


def extra_delays(parameters, codes):
    """Delay that each side's changes at sample n get from its capacitance at codes n-1 and n.

    1 / (1 + Z_L j w dC) is close to a delay of Z_L dC well below the load pole. The step
    responses were measured between codes 0 and 255, so dC is taken from the mean of those two.
    """
    cap_p, cap_n = node_capacitance(parameters, codes)
    ends_p, ends_n = node_capacitance(parameters, [0, static.CODES - 1])
    shifts = []
    for cap, ends in ((cap_p, ends_p), (cap_n, ends_n)):
        mean = (cap + np.roll(cap, 1)) / 2
        shifts.append(parameters.load_resistance * (mean - np.mean(ends)))
    return shifts


def shaped_lines(parameters, states, kinds, shifts, points):
    """s_k(t) for every line, with each change delayed by its own direction and kind of group
    step, and shaped by its own direction.

    The ideal delayed square wave carries each change as a unit step, and the difference
    h - u of each change is added on top. The record is periodic, so that difference wraps.
    """
    count = states.shape[0]
    period = parameters.period
    step = period / points
    total = count * points
    previous = np.roll(states, 1, axis=0)
    rising = states > previous
    falling = states < previous
    kind, every = np.maximum(kinds, 0), np.arange(LINES)
    delay = (rising * delay_table(parameters, "rise")[kind, every] + falling * delay_table(parameters, "fall")[kind, every]
             + (rising | falling) * shifts[:, None])
    if np.any(delay < 0) or np.any(delay >= period):
        raise static.ModelError("a line delay with its capacitance shift leaves the period")

    # Offsets from a change are formed the same way for the square wave and for h - u, so
    # that a point that falls exactly on a change is counted on one side by both.
    sample = np.arange(total) // points
    phase = np.arange(total) * step - sample * period
    after = phase[:, None] - delay[sample] >= 0
    lines = np.where(after, states[sample], previous[sample])

    for direction, changes, sign in (("rise", rising, 1.0), ("fall", falling, -1.0)):
        time, shape = step_response(parameters, direction)
        if -time[0] >= total * step / 2 or time[-1] >= total * step / 2:
            raise static.ModelError("the record is shorter than twice the step response")
        index, line = np.nonzero(changes)
        start = index * period + delay[index, line]
        width = int(np.ceil((time[-1] - time[0]) / step)) + 2
        grid = np.floor((start + time[0]) / step).astype(int)[:, None] + np.arange(width)
        offset = (grid * step - index[:, None] * period) - delay[index, line][:, None]
        inside = (offset >= time[0]) & (offset <= time[-1])
        difference = np.interp(offset, time, shape) - (offset >= 0)
        np.add.at(lines, (np.mod(grid, total), np.broadcast_to(line[:, None], grid.shape)),
                  sign * difference * inside)
    return lines


def waveform(parameters, codes, points=32, seed=1):
    """Ip - In through the loads for a periodic code sequence, `points` values a period."""
    parameters.check()
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or not np.issubdtype(codes.dtype, np.integer):
        raise static.ModelError("codes must be a sequence of at least two integers")
    if int(points) != points or points < 1:
        raise static.ModelError(f"{points} points a period")
    points = int(points)
    states = static.line_table(codes)
    kinds = step_kinds(codes)
    shift_p, shift_n = extra_delays(parameters, codes)

    ip = parameters.idle_p + shaped_lines(parameters, states, kinds, shift_p, points) @ np.asarray(parameters.segment_p)
    in_ = parameters.idle_n + (1 - shaped_lines(parameters, states, kinds, shift_n, points)) @ np.asarray(parameters.segment_n)
    output = ip - in_

    # white to the grid's own Nyquist, so fs/2 holds density^2 fs/2 of it
    if parameters.noise_density > 0:
        sigma = parameters.noise_density * np.sqrt(points / (2 * parameters.period))
        output = output + sigma * np.random.default_rng(seed).standard_normal(output.size)
    return output


def group_step_delays(time, lines, values, edges, end):
    """Every line change of a run in which every group steps through `values` together, value
    i + 1 taking over at edges[i], as (direction, kind, line, delay) records in time order.

    A line that changes must cross zero exactly once before the next edge (or `end`), in its
    own direction, and a line that keeps its state must not cross at all.
    """
    time = vector(time, "time")
    lines = np.asarray(lines, dtype=float)
    if lines.shape != (LINES, time.size):
        raise static.ModelError(f"expected {LINES} sel differences of {time.size} points, got {lines.shape}")
    if len(values) != len(edges) + 1 or not (time[0] <= edges[0] and edges[-1] < end <= time[-1]):
        raise static.ModelError("the edges do not fit the values or the record")
    windows = list(edges[1:]) + [end]
    crossings = {direction: [settling.crossings(time, line, 0.0, direction == "rise") for line in lines]
                 for direction in DIRECTIONS}
    changes = []
    for before, after, start, stop in zip(values[:-1], values[1:], edges, windows):
        code_before = sum(before << (2 * group) for group in range(static.GROUPS))
        code_after = sum(after << (2 * group) for group in range(static.GROUPS))
        kind = step_kinds([code_before, code_after])[1]
        old, new = static.lines(code_before), static.lines(code_after)
        for line in range(LINES):
            found = {direction: cross[line][(cross[line] > start) & (cross[line] < stop)]
                     for direction, cross in crossings.items()}
            count = found["rise"].size + found["fall"].size
            if old[line] == new[line]:
                if count:
                    raise static.ModelError(f"line {line} crosses {count} times after {start:.3e} s where it holds")
                continue
            direction = "rise" if new[line] > old[line] else "fall"
            if count != 1 or found[direction].size != 1:
                raise static.ModelError(f"line {line}: {found['rise'].size} rise and {found['fall'].size} fall"
                                        f" crossings after {start:.3e} s, expected one {direction}")
            changes.append((direction, KINDS[kind[line]], line, float(found[direction][0] - start)))
    return changes


def delay_tables(changes):
    """Rise and fall delay tables (KINDS by LINES) from group_step_delays records, a delay
    measured twice averaged. Every line and kind of step must have been measured."""
    tables = {}
    for direction in DIRECTIONS:
        found = [[[] for _ in range(LINES)] for _ in KINDS]
        for sense, kind, line, delay in changes:
            if sense == direction:
                found[KINDS.index(kind)][line].append(delay)
        result = np.full((len(KINDS), LINES), np.nan)
        for kind, row in enumerate(found):
            for line, delays in enumerate(row):
                if delays:
                    result[kind, line] = np.mean(delays)
        # t2 follows the upper bit alone, so it never changes on a lower-bit step and
        # that entry, never used, takes the value of a step of both bits
        lower, both = KINDS.index("lower"), KINDS.index("both")
        result[lower, 1::3] = result[both, 1::3]
        if not np.all(np.isfinite(result)):
            raise static.ModelError(f"{direction}: some line and kind of step was never measured")
        tables[direction] = result
    return tables["rise"], tables["fall"]


def step_shape(time, output, edge, delay, end, spacing=5e-12):
    """Fraction of the change completed, on a grid from the launching edge to `end`, with time
    counted from edge + delay. The level at the edge is the start and the level at `end` the finish."""
    time = vector(time, "time")
    output = vector(output, "output")
    if output.shape != time.shape or not time[0] <= edge < edge + delay < end <= time[-1]:
        raise static.ModelError("the step does not lie inside the record")
    start, finish = np.interp([edge, end], time, output)
    if finish == start:
        raise static.ModelError("the output does not move at the step")
    grid = np.arange(edge, end, spacing)
    if grid[-1] < end:
        grid = np.append(grid, end)
    shape = (np.interp(grid, time, output) - start) / (finish - start)
    return grid - edge - delay, shape


def weighted_delay(delays, weights):
    """The delay of the whole output, weighted by the segment currents."""
    weights = np.asarray(weights, dtype=float)
    return float(np.sum(weights * np.asarray(delays)) / np.sum(weights))
