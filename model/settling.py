"""Settling time, line delays, held-line margin, falling-edge kick and midscale glitch area
from the settling bench's waveforms."""

import argparse
import os
import sys

import numpy as np

SAMPLE_LEAD = 0.2e-9
LINE_TYPES = ("t1", "t2", "t3")
BITS = 8
LOAD = 50.0


def kick_codes(bits=BITS):
    """Held codes read for the falling-edge kick: zero, midscale and full scale."""
    full = 2**bits - 1
    return (0, (full + 1) // 2, full)


KICK_CODES = kick_codes()


def line_count(bits=BITS):
    return 3 * (bits // 2)


def line_type(line):
    """t1, t2 or t3 of a decoded group. The 10-bit top lines (12 to 14) each pass a clocked
    gate wired as a buffer, so their delays are kept apart as top.
    """
    return "top" if line >= 12 else LINE_TYPES[line % 3]


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with `columns` vectors (time, value pairs)."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise WaveformError(f"{path}: expected {2 * columns} columns and data, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, table[:, 1::2].T


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def line_states(code, bits=BITS):
    """Thermometer lines of a code: t1, t2, t3 of each group, least significant group first.
    The 10-bit top group is read in the fixed order (rand_en low).
    """
    states = []
    for group in range(bits // 2):
        value = (int(code) >> (2 * group)) & 3
        states += [value >= 1, value >= 2, value == 3]
    return np.array(states)


def settling_time(time, output, start, end, final, band):
    """Time from start to the last exit from final +- band within [start, end]."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([sample(time, output, start)], output[inside], [sample(time, output, end)]))
    error = np.abs(y - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return end - start
    fraction = error[last] / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - start


def held_margin(time, sel_p, sel_n, before, after, start, end, bits=BITS):
    """Least sel difference, signed by the line's state, over the lines that keep their state
    from code before to code after, within [start, end], or None if every line changes. It is
    the least absolute difference unless a held line crosses over, where it turns negative.
    """
    keep = line_states(before, bits) == line_states(after, bits)
    if not np.any(keep):
        return None
    sign = np.where(line_states(after, bits), 1.0, -1.0)
    inside = (time >= start) & (time <= end)
    least = np.inf
    for line in np.nonzero(keep)[0]:
        difference = sign[line] * (sel_p[line][inside] - sel_n[line][inside])
        least = min(least, float(np.min(difference)))
    return least


def falling_kick(time, output, falls, start, end):
    """Largest |output - output at the falling edge| from the one falling edge in (start, end)
    to end.
    """
    fall = falls[(falls > start) & (falls < end)]
    if fall.size != 1:
        raise WaveformError(f"{fall.size} falling clock edges after the rising edge at {start:.3e} s")
    inside = (time > fall[0]) & (time < end)
    values = np.concatenate((sample(time, output, fall), output[inside], sample(time, output, [end])))
    return float(np.max(np.abs(values - values[0])))


def areas(time, error):
    """Integrals of a piecewise-linear error and of its magnitude."""
    width = np.diff(time)
    left, right = error[:-1], error[1:]
    net = np.sum(width * (left + right) / 2)
    magnitude = width * (np.abs(left) + np.abs(right)) / 2
    # a segment that crosses zero holds two triangles
    cross = left * right < 0
    magnitude[cross] = width[cross] * (left[cross]**2 + right[cross]**2) / (
        2 * (np.abs(left[cross]) + np.abs(right[cross])))
    return float(net), float(np.sum(magnitude))


def glitch_area(time, vdiff, start, end, initial, final):
    """Net and absolute area of vdiff against an ideal step from initial to final, placed at
    the first crossing of their midpoint after start, from start to end.
    """
    middle = (initial + final) / 2
    cross = crossings(time, vdiff, middle, rising=final > initial)
    cross = cross[(cross > start) & (cross < end)]
    if cross.size == 0:
        raise WaveformError(f"no midpoint crossing after the edge at {start:.3e} s")
    step = cross[0]
    net, magnitude = 0.0, 0.0
    for low, high, level in ((start, step, initial), (step, end, final)):
        inside = (time > low) & (time < high)
        t = np.concatenate(([low], time[inside], [high]))
        part = areas(t, sample(time, vdiff, t) - level)
        net += part[0]
        magnitude += part[1]
    return net, magnitude


def analyse(time, clock, output, sel_p, sel_n, bits=BITS):
    """Each rising clock edge launches the code that the register captured. The settled value
    is the output 0.2 ns before the next rising edge, and the settling time runs from the
    clock's 50% point to the last exit from half an LSB around it, checked up to that instant.
    The kick is read only in periods that launch the code of the period before, so that no
    step's own settling is inside.
    """
    count = line_count(bits)
    full = 2**bits - 1
    middle = (full + 1) // 2
    for name, lines in (("sel_p", sel_p), ("sel_n", sel_n)):
        if np.shape(lines) != (count, len(time)):
            raise WaveformError(f"{name}: expected {count} lines of {len(time)} points, got {np.shape(lines)}")
    vdd = np.max(clock)
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < 3:
        raise WaveformError("fewer than three rising clock edges")
    settled = sample(time, output, edges - SAMPLE_LEAD)
    # settled[i] holds the code launched by edge i - 1
    low, high = np.min(settled), np.max(settled)
    lsb = (high - low) / full
    if not lsb > 0:
        raise WaveformError("output does not move")
    codes = np.rint((settled - low) / lsb).astype(int)

    steps = {"midscale": [], "full_scale": []}
    kinds = dict.fromkeys(line_type(line) for line in range(count))
    line_delays = {f"{kind}_{edge}": [] for kind in kinds for edge in ("rise", "fall")}
    held = []
    falls = crossings(time, clock, vdd / 2, rising=False)
    kicks = {code: [] for code in kick_codes(bits)}
    glitches = {True: [], False: []}
    for i in range(1, len(edges) - 1):
        before, after = codes[i], codes[i + 1]
        start, end = edges[i], edges[i + 1] - SAMPLE_LEAD
        margin = held_margin(time, sel_p, sel_n, before, after, start, end, bits)
        if margin is not None:
            held.append(margin)

        if before == after and after in kicks:
            kicks[after].append(falling_kick(time, output, falls, start, edges[i + 1]))

        pair = {before, after}
        if pair == {middle - 1, middle}:
            kind = "midscale"
        elif pair == {0, full}:
            kind = "full_scale"
        else:
            continue
        steps[kind].append(settling_time(time, output, start, end, settled[i + 1], lsb / 2))
        if kind == "midscale":
            glitches[after > before].append(
                glitch_area(time, LOAD * output, start, end, LOAD * settled[i], LOAD * settled[i + 1]))

        if kind == "full_scale":
            rising = after > before
            for line in range(count):
                difference = sel_p[line] - sel_n[line]
                cross = crossings(time, difference, 0.0, rising)
                cross = cross[(cross > start) & (cross < end)]
                if cross.size != 1:
                    raise WaveformError(f"line {line}: {cross.size} crossings after edge at {start:.3e} s")
                name = f"{line_type(line)}_{'rise' if rising else 'fall'}"
                line_delays[name].append(cross[0] - start)

    for kind, values in steps.items():
        if len(values) < 2:
            raise WaveformError(f"{kind}: {len(values)} steps found, need both directions")
    for name, values in line_delays.items():
        if not values:
            raise WaveformError(f"{name}: no line delay found")
    if not held:
        raise WaveformError("no step in which a line keeps its state")
    for code, values in kicks.items():
        if not values:
            raise WaveformError(f"code {code}: no held period")
    for rising, values in glitches.items():
        if not values:
            step = f"{middle - 1}-to-{middle}" if rising else f"{middle}-to-{middle - 1}"
            raise WaveformError(f"no {step} step for the glitch area")

    figures = {
        "midscale_ns": max(steps["midscale"]) * 1e9,
        "full_scale_ns": max(steps["full_scale"]) * 1e9,
    }
    figures["worst_ns"] = max(figures["midscale_ns"], figures["full_scale_ns"])
    delays = {name: float(np.mean(values)) for name, values in line_delays.items()}
    for name, value in delays.items():
        figures[f"delay_{name}_ns"] = value * 1e9
    figures["line_skew_ps"] = (max(delays.values()) - min(delays.values())) * 1e12
    figures["hazard_v"] = min(held)
    kick = {code: max(values) * 1e6 for code, values in kicks.items()}
    figures["kick_ua"] = max(kick.values())
    for code, value in kick.items():
        figures[f"kick_{code}_ua"] = value
    nets, magnitudes = zip(*(area for values in glitches.values() for area in values))
    figures["glitch_net_pvs"] = max(nets, key=abs) * 1e12
    figures["glitch_abs_pvs"] = max(magnitudes) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the settling bench's waveforms")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--bits", type=int, choices=(8, 10), default=BITS)
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = os.path.join(options.folder, "settling.txt")
    # time, clk, idiff, then sel_p0 sel_n0 and on, one pair a line
    time, vectors = read_wrdata(path, 2 + 2 * line_count(options.bits))
    figures = analyse(time, vectors[0], vectors[1], vectors[2::2], vectors[3::2], options.bits)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def command(name, main):
    """Run a post script, a failure ending it with a message on stderr and status 1."""
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command("settling", main)
