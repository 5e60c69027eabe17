"""Line delays for every kind of group step on the whole clocked DAC, from the steps bench's waveforms."""

import os
import sys

import numpy as np

from model import dynamic, settling, static

# group value launched by each rising clock edge, every group together: two settled
# periods at code 0, then 0 1 0 2 0 3 2 3 1 3 0
LAUNCHED = (0, 0, 0, 1, 0, 2, 0, 3, 2, 3, 1, 3, 0)

# clock edges that launch the full-scale steps, 0 to 255 and 255 to 0
FULL_RISE = 7
FULL_FALL = 12

WAVEFORMS = "steps.txt"


def read(folder):
    """time, clock, sel_p and sel_n (twelve lines each) and Ip - In, as the steps bench writes them."""
    time, vectors = settling.read_wrdata(os.path.join(folder, WAVEFORMS), 2 + 2 * static.LINES)
    return time, vectors[0], vectors[1:-1:2], vectors[2:-1:2], vectors[-1]


def clock_edges(time, clock):
    """Rising clock edges at mid-supply, one for each launched value and one past the last."""
    edges = settling.crossings(time, clock, np.max(clock) / 2, rising=True)
    if len(edges) < len(LAUNCHED) + 1:
        raise settling.WaveformError(f"{len(edges)} rising clock edges, need {len(LAUNCHED) + 1}")
    return edges


def line_delays(time, clock, sel_p, sel_n):
    """(direction, kind, line, delay) of every line change, the delay running from the rising
    clock edge at mid-supply to the zero crossing of sel_p - sel_n. Each edge launches the
    code that the register took in during the period before it.
    """
    for name, lines in (("sel_p", sel_p), ("sel_n", sel_n)):
        if np.shape(lines) != (static.LINES, len(time)):
            raise settling.WaveformError(f"{name}: expected {static.LINES} lines of {len(time)} points,"
                                         f" got {np.shape(lines)}")
    edges = clock_edges(time, clock)

    # Every period from the second edge on is checked, the settled ones too. The first
    # period is left out because it starts from the operating point.
    difference = np.asarray(sel_p) - np.asarray(sel_n)
    return dynamic.group_step_delays(time, difference, LAUNCHED, edges[1:len(LAUNCHED)], edges[len(LAUNCHED)])


def step_shapes(time, clock, output, rise_delay, fall_delay):
    """The full-scale rising and falling steps of Ip - In, each as (time, fraction completed) from
    its launching clock edge to the next one, with time counted from that edge plus its delay,
    and the output at those four edges."""
    edges = clock_edges(time, clock)
    bounds = [edges[FULL_RISE], edges[FULL_RISE + 1], edges[FULL_FALL], edges[FULL_FALL + 1]]
    levels = np.interp(bounds, time, output)
    if not (levels[1] > levels[0] and levels[2] > levels[3]):
        raise settling.WaveformError(f"Ip - In of {levels} A does not rise from 0 to 255 and fall back")
    rise = dynamic.step_shape(time, output, bounds[0], rise_delay, bounds[1])
    fall = dynamic.step_shape(time, output, bounds[2], fall_delay, bounds[3])
    return rise, fall, levels


def figures(changes):
    """Earliest and latest delay of each line type, direction and kind of group step over
    the four groups, and the largest minus the least of every delay."""
    if not changes:
        raise settling.WaveformError("no line changes")
    spans = {}
    for direction, kind, line, delay in changes:
        name = f"{settling.LINE_TYPES[line % 3]}_{direction}_{kind}"
        spans.setdefault(name, []).append(delay)
    result = {}
    for name, delays in sorted(spans.items()):
        result[f"delay_{name}_min_ps"] = min(delays) * 1e12
        result[f"delay_{name}_max_ps"] = max(delays) * 1e12
    every = [delay for *_, delay in changes]
    result["group_step_skew_ps"] = (max(every) - min(every)) * 1e12
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    time, clock, sel_p, sel_n, _ = read(folder)
    changes = line_delays(time, clock, sel_p, sel_n)
    for name, value in figures(changes).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    settling.command("steps", main)
