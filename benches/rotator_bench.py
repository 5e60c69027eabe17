"""Rotator bench: msb_rotator on the kit's standard cells against model.rotator, rand_en low and high."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dac_bench import FAILURE, BenchError, command, deck, environment  # noqa: E402
from model import rotator, settling  # noqa: E402

TEMPLATE = Path(__file__).resolve().parent / "rotator.sp"
NETLIST = Path("build/flow/msb_rotator.spice")
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
PORTS = ["clk", "rst_n", "rand_en", "d9", "d8", "m2", "m1", "m0", "avdd", "avss"]
DECK = "rotator.sp"
STIMULUS = "rotator_stimulus.spice"
WAVEFORMS = "rotator.txt"

PERIOD = 5e-9
HALF = PERIOD / 2
EDGE = 100e-12
FIRST_RISE = 0.2e-9
RESET_CYCLES = 3
SAMPLE_LEAD = 0.1e-9
QUIET = 15e-9
IDLE_WINDOW = 5e-9
STILL = 8e-9

# v = 2*d9 + d8 of each compared cycle, set at the falling edge that opens it; v is 0 before.
# Two passes of a de Bruijn order (the second one reversed) hold every change between
# values at least twice, and the last eight add full-scale and mid-scale swings.
SEQUENCE = (
    0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0,
    2, 0, 1, 0, 0, 3, 3, 2, 2, 3, 1, 2, 1, 1, 3, 0,
    3, 0, 3, 1, 2, 0, 2, 3,
)

# instance suffix and its rand_en level
INSTANCES = (("low", 0), ("high", 1))
LINES = ("m2", "m1", "m0")


def vectors():
    names = ["v(clk)", "v(rst_n)", "v(d9)", "v(d8)"]
    for suffix, _ in INSTANCES:
        names += [f"v({line}_{suffix})" for line in LINES]
    return names + [f"i(v{suffix})" for suffix, _ in INSTANCES]


# stimulus plan

def plan(cycles=len(SEQUENCE)):
    """Times of the 50% points: clock rises and falls, the reset release, the data changes, the end.

    Cycle k opens at the falling edge opens[k] and is sampled before the rising edge closes[k].
    The reset is released in the low phase of the clock before cycle 0, so the first rising
    edge that the rotator sees is the one that ends cycle 0, and cycle k has pointer p[k] of
    the model.
    """
    rises = FIRST_RISE + PERIOD * np.arange(RESET_CYCLES + cycles)
    falls = rises[:-1] + HALF
    opens = falls[RESET_CYCLES - 1:]
    closes = rises[RESET_CYCLES:]
    release = opens[0] + HALF / 2
    return {"rises": rises, "falls": falls, "opens": opens, "closes": closes, "release": release,
            "stop": rises[-1] + QUIET}


def pwl(name, plus, minus, start_high, edges):
    """A PWL source of 100 ps edges centred on the given times, between 0 and {vdd}."""
    level = start_high
    points = [f"0 {'{vdd}' if level else 0}"]
    for time in edges:
        before, after = ("{vdd}", "0") if level else ("0", "{vdd}")
        points.append(f"{(time - EDGE / 2) * 1e9:.4f}n {before} {(time + EDGE / 2) * 1e9:.4f}n {after}")
        level = not level
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[index:index + 6]))
    lines[-1] += ")"
    return lines


def bit_edges(values, times, bit):
    """Times at which one bit of v changes, from v = 0 before the first value."""
    levels = [0] + [(value >> bit) & 1 for value in values]
    return [times[index] for index in range(len(values)) if levels[index + 1] != levels[index]]


def clock_edges(timing):
    edges = np.sort(np.concatenate((timing["rises"], timing["falls"])))
    return list(edges)


def stimulus(sequence=SEQUENCE):
    timing = plan(len(sequence))
    text = ["* msb_rotator bench stimulus, v = " + " ".join(str(value) for value in sequence)]
    text += pwl("vclk", "clk_source", "0", False, clock_edges(timing))
    text += pwl("vrst", "rst_source", "0", False, [timing["release"]])
    text += pwl("vd9", "d9_source", "0", False, bit_edges(sequence, timing["opens"], 1))
    text += pwl("vd8", "d8_source", "0", False, bit_edges(sequence, timing["opens"], 0))
    text.append(f".param stop={timing['stop'] * 1e9:.4f}n")
    return "\n".join(text) + "\n"


# netlist and simulation

def check_netlist(root):
    path = root / NETLIST
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    found = re.search(r"^\.subckt\s+msb_rotator\b([^\n]*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"{path}: no subcircuit msb_rotator")
    ports = found.group(1).lower().split()
    if ports != PORTS:
        raise BenchError(f"{path}: msb_rotator has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return wire_capacitance(text, path)


def wire_capacitance(text, path):
    """Count and sum in farads of the extracted wire capacitors that flow/spice_netlist.py wrote."""
    values = []
    for line in text.splitlines():
        if line[:1].upper() == "C":
            words = line.split()
            if len(words) != 4 or not words[0].lower().startswith("cwire_") or words[2].lower() != "avss":
                raise BenchError(f"{path}: capacitor line not understood: {line.strip()!r}")
            try:
                values.append(float(words[3]))
            except ValueError:
                raise BenchError(f"{path}: capacitor value not understood: {line.strip()!r}") from None
    if not values:
        raise BenchError(f"{path}: no wire capacitance, so the netlist is not the extracted one (make flow)")
    return len(values), sum(values)


def check_cells():
    library = Path(environment("PDK_ROOT")) / CELLS
    if not library.is_file():
        raise BenchError(f"{library} does not exist")


def simulate(folder, text, root):
    """Run the deck in folder and return ngspice's output, after refusing any failure in it."""
    (folder / DECK).write_text(text)
    (folder / STIMULUS).write_text(stimulus())
    (folder / WAVEFORMS).unlink(missing_ok=True)
    log, messages = folder / "rotator.log", folder / "rotator.err"
    environ = dict(os.environ, ROOT=str(root))
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environ, stdout=output, stderr=errors)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {messages}")
    report = log.read_text(errors="replace") + messages.read_text(errors="replace")
    for line in report.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    return report


def read_waveforms(path, names):
    """time and the named vectors from a wrdata file with one time column and a header of names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    header = [name.lower() for name in header]
    if not header or header[0] != "time":
        raise BenchError(f"{path}: no header of vector names")
    if table.shape[1] != len(header) or table.shape[0] < 10:
        raise BenchError(f"{path}: {table.shape} values for {len(header)} vectors")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    waves = {}
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path}: no vector {name}")
        waves[name] = table[:, header.index(name.lower())]
    return time, waves


# figures

def crossings(time, signal, level):
    """Times where signal crosses level, either way, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def cycles(time, waves, vdd, count):
    """Open and close of every compared cycle, from the clock and reset at the pins."""
    level = vdd / 2
    releases = crossings(time, waves["v(rst_n)"], level)
    if releases.size != 1 or waves["v(rst_n)"][0] > level:
        raise BenchError(f"rst_n crosses avdd/2 {releases.size} times, expected one rise")
    release = releases[0]

    rises = settling.crossings(time, waves["v(clk)"], level, rising=True)
    falls = settling.crossings(time, waves["v(clk)"], level, rising=False)
    closes = rises[rises > release]
    if closes.size != count:
        raise BenchError(f"{closes.size} rising clock edges after the reset, expected {count}")
    opens = []
    for close in closes:
        before = falls[falls < close]
        if before.size == 0 or not 0.3 * PERIOD < close - before[-1] < 0.7 * PERIOD:
            raise BenchError(f"no falling clock edge half a period before the rising edge at {close * 1e9:.3f} ns")
        opens.append(before[-1])
    opens = np.array(opens)
    if not opens[0] < release < closes[0]:
        raise BenchError(f"rst_n rises at {release * 1e9:.3f} ns, outside the low phase before the first cycle")
    if time[-1] < opens[-1] + PERIOD:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last cycle does")
    return opens, closes


def sample(time, signal, at, vdd):
    return (np.interp(at, time, signal) > vdd / 2).astype(np.int64)


def check_data(time, waves, closes, vdd, sequence):
    """The d9 and d8 that the rotators saw must be the planned sequence."""
    applied = 2 * sample(time, waves["v(d9)"], closes - SAMPLE_LEAD, vdd) + sample(time, waves["v(d8)"],
                                                                                    closes - SAMPLE_LEAD, vdd)
    wrong = np.flatnonzero(applied != np.asarray(sequence))
    if wrong.size:
        raise BenchError(f"v at the pins differs from the plan in cycles {wrong.tolist()}")


def expected(flag, sequence):
    """m0, m1, m2 of each cycle from the model, one row a cycle."""
    pointers = rotator.pointers(flag, len(sequence))
    return rotator.segments_on(np.asarray(sequence, dtype=np.int64), pointers)


def errors(time, waves, suffix, flag, closes, vdd, sequence):
    """Cycles whose m2..m0 just before the rising edge differ from the model."""
    reference = expected(flag, sequence)
    wrong = np.zeros(len(sequence), dtype=bool)
    for line in LINES:
        segment = int(line[1])
        found = sample(time, waves[f"v({line}_{suffix})"], closes - SAMPLE_LEAD, vdd)
        wrong |= found != reference[:, segment]
    return int(np.count_nonzero(wrong))


def timing(time, signal, opens, closes, vdd, label):
    """Settling and margins of one output line over the compared cycles.

    d9 and d8 change at the falling edge opens[k] and the pointer at the rising edge before it,
    so m is final at its last mid-supply crossing between the two rising edges. Returned:
    the latest of those crossings after the falling edge, measured from it (the half-period
    path from d9 and d8); the least time from the last crossing to the rising edge closes[k]
    (the register's setup); and the least time from closes[k] to the first crossing after it
    (the register's hold, the pointer's own clock-to-output path).
    """
    edges = crossings(time, signal, vdd / 2)
    if not np.any((edges > opens[0]) & (edges < closes[-1])):
        raise BenchError(f"{label} never crosses avdd/2 in the compared cycles")
    settle, setup, hold = 0.0, np.inf, np.inf
    for index, (start, close) in enumerate(zip(opens, closes)):
        previous = closes[index - 1] if index else start - HALF
        inside = edges[(edges > previous) & (edges <= close)]
        if inside.size:
            setup = min(setup, close - inside[-1])
            if inside[-1] > start:
                settle = max(settle, inside[-1] - start)
        after = edges[(edges > close) & (edges < close + HALF)]
        if after.size:
            hold = min(hold, after[0] - close)
    return settle, setup, hold


def average(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"too few points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def check_still(time, waves, vdd, start):
    """clk, rst_n, d9 and d8 must not cross mid-supply from start to the end."""
    for name in ("v(clk)", "v(rst_n)", "v(d9)", "v(d8)"):
        edges = crossings(time, waves[name], vdd / 2)
        if np.any(edges > start):
            raise BenchError(f"{name} moves in the idle window, last at {edges[-1] * 1e9:.3f} ns")


def figures(time, waves, vdd, sequence=SEQUENCE):
    count = len(sequence)
    opens, closes = cycles(time, waves, vdd, count)
    check_data(time, waves, closes, vdd, sequence)

    result = {}
    settle, setup, hold = 0.0, np.inf, np.inf
    for suffix, flag in INSTANCES:
        result[f"rotator_errors_{suffix}"] = errors(time, waves, suffix, flag, closes, vdd, sequence)
        for line in LINES:
            label = f"{line} of the rand_en-{suffix} rotator"
            line_settle, line_setup, line_hold = timing(time, waves[f"v({line}_{suffix})"], opens, closes, vdd,
                                                        label)
            settle, setup, hold = max(settle, line_settle), min(setup, line_setup), min(hold, line_hold)
    if not np.isfinite(hold) or not np.isfinite(setup):
        raise BenchError("no output line changes both before and after a rising clock edge")

    # idle current after the clock and inputs have been held for STILL
    idle_start = time[-1] - IDLE_WINDOW
    check_still(time, waves, vdd, idle_start - STILL)
    current = waves["i(vhigh)"]

    return {
        "rotator_errors": result["rotator_errors_low"] + result["rotator_errors_high"],
        "rotator_errors_low": result["rotator_errors_low"],
        "rotator_errors_high": result["rotator_errors_high"],
        "rotator_cycles": count,
        "rotator_settle_ns": settle * 1e9,
        "rotator_half_period_ns": HALF * 1e9,
        "rotator_setup_ns": setup * 1e9,
        "rotator_hold_ns": hold * 1e9,
        "rotator_supply_ua": average(time, current, closes[0], closes[-1]) * 1e6,
        "rotator_idle_ua": average(time, current, idle_start, time[-1]) * 1e6,
    }


def main():
    folder, root = Path(environment("SIGNOFF_DIR")), Path.cwd()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']} is not a number") from None
    wires, wire_farads = check_netlist(root)
    check_cells()

    simulate(folder, deck(TEMPLATE.read_text(), None, header, netlist), root)
    time, waves = read_waveforms(folder / WAVEFORMS, vectors())
    results = figures(time, waves, vdd)
    results["rotator_wire_nets"] = wires
    results["rotator_wire_ff"] = wire_farads * 1e15
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    command("rotator", main)
