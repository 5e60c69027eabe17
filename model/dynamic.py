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
                     "capacitance_n", "rise_delay", "fall_delay"):
            values = vector(getattr(self, name), name)
            if values.shape != (LINES,):
                raise static.ModelError(f"{name}: {values.size} values, expected {LINES}")
        for name in ("period", "load_resistance", "idle_p", "idle_n", "conductance_idle_p", "conductance_idle_n",
                     "capacitance_idle_p", "capacitance_idle_n", "noise_density"):
            if vector([getattr(self, name)], name).shape != (1,):
                raise static.ModelError(f"{name} is not one number")
        if not (self.period > 0 and self.load_resistance > 0 and self.noise_density >= 0):
            raise static.ModelError("period and load must be positive and the noise density not negative")
        for name in ("rise_delay", "fall_delay"):
            delays = vector(getattr(self, name), name)
            if np.any(delays < 0) or np.any(delays >= self.period):
                raise static.ModelError(f"{name}: every delay must lie within one period")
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


def shaped_lines(parameters, states, shifts, points):
    """s_k(t) for every line, with each change delayed and shaped by its own direction.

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
    delay = (rising * np.asarray(parameters.rise_delay) + falling * np.asarray(parameters.fall_delay)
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
    shift_p, shift_n = extra_delays(parameters, codes)

    ip = parameters.idle_p + shaped_lines(parameters, states, shift_p, points) @ np.asarray(parameters.segment_p)
    in_ = parameters.idle_n + (1 - shaped_lines(parameters, states, shift_n, points)) @ np.asarray(parameters.segment_n)
    output = ip - in_

    # white to the grid's own Nyquist, so fs/2 holds density^2 fs/2 of it
    if parameters.noise_density > 0:
        sigma = parameters.noise_density * np.sqrt(points / (2 * parameters.period))
        output = output + sigma * np.random.default_rng(seed).standard_normal(output.size)
    return output


def line_delays(time, lines, rise_at, fall_at, end):
    """Each line's delay from the data edge at its source to the zero crossing of sel_p - sel_n,
    with exactly one crossing after each edge."""
    time = vector(time, "time")
    lines = np.asarray(lines, dtype=float)
    if lines.shape != (LINES, time.size):
        raise static.ModelError(f"expected {LINES} sel differences of {time.size} points, got {lines.shape}")
    if not time[0] <= rise_at < fall_at < end <= time[-1]:
        raise static.ModelError("the edges do not lie inside the record")
    delays = {}
    for direction, start, stop in (("rise", rise_at, fall_at), ("fall", fall_at, end)):
        found = []
        for line in range(LINES):
            cross = settling.crossings(time, lines[line], 0.0, direction == "rise")
            cross = cross[(cross > start) & (cross < stop)]
            if cross.size != 1:
                raise static.ModelError(f"line {line}: {cross.size} {direction} crossings, expected one")
            found.append(float(cross[0] - start))
        delays[direction] = np.array(found)
    return delays["rise"], delays["fall"]


def step_shape(time, output, edge, delay, end, spacing=5e-12):
    """Fraction of the change completed, on a grid from the data edge to `end`, with time counted
    from edge + delay. The level at the edge is the start and the level at `end` the finish."""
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
