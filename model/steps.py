"""Line delays for every kind of group step on the whole clocked DAC, from the steps bench's waveforms."""

import os
import sys

import numpy as np

from model import dynamic, settling, static

# group value launched by each rising clock edge, every group together: two settled
# periods at code 0, then 0 1 0 2 0 3 2 3 1 3 0
LAUNCHED = (0, 0, 0, 1, 0, 2, 0, 3, 2, 3, 1, 3, 0)


def line_delays(time, clock, sel_p, sel_n):
    """(direction, kind, line, delay) of every line change, the delay running from the rising
    clock edge at mid-supply to the zero crossing of sel_p - sel_n. Each edge launches the
    code that the register took in during the period before it.
    """
    for name, lines in (("sel_p", sel_p), ("sel_n", sel_n)):
        if np.shape(lines) != (static.LINES, len(time)):
            raise settling.WaveformError(f"{name}: expected {static.LINES} lines of {len(time)} points,"
                                         f" got {np.shape(lines)}")
    vdd = np.max(clock)
    edges = settling.crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < len(LAUNCHED) + 1:
        raise settling.WaveformError(f"{len(edges)} rising clock edges, need {len(LAUNCHED) + 1}")

    # Every period from the second edge on is checked, the settled ones too. The first
    # period is left out because it starts from the operating point.
    difference = np.asarray(sel_p) - np.asarray(sel_n)
    return dynamic.group_step_delays(time, difference, LAUNCHED, edges[1:len(LAUNCHED)], edges[len(LAUNCHED)])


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
    # time, clk, then sel_p0 sel_n0 .. sel_p11 sel_n11
    time, vectors = settling.read_wrdata(os.path.join(folder, "steps.txt"), 1 + 2 * static.LINES)
    changes = line_delays(time, vectors[0], vectors[1::2], vectors[2::2])
    for name, value in figures(changes).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    settling.command("steps", main)
