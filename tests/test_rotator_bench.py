"""Rotator bench: stimulus plan and figures on waveforms drawn from the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rotator_bench as bench  # noqa: E402
from dac_bench import BenchError  # noqa: E402

VDD = 1.8
STEP = 10e-12


def ramp(time, edges, start_high=False):
    """A rail-to-rail signal with 100 ps edges centred on the given times."""
    level = VDD if start_high else 0.0
    points, values = [0.0], [level]
    for edge in edges:
        points += [edge - bench.EDGE / 2, edge + bench.EDGE / 2]
        values += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def line_edges(states):
    """Edges of one line from (time, level) pairs, first level 0."""
    edges, level = [], 0
    for when, value in states:
        if value != level:
            edges.append(when)
            level = value
    return edges


def waveforms(settle=0.8e-9, hold=0.4e-9, flags=(0, 1), flip=None):
    """Pins as the stimulus drives them, and m2..m0 of each rotator from the model.

    m follows v at opens[k] + settle and the pointer at closes[k] + hold. flip = (suffix, line,
    cycle) inverts one line over the last 0.5 ns before that cycle's rising edge.
    """
    timing = bench.plan()
    sequence = np.asarray(bench.SEQUENCE)
    time = np.arange(0.0, timing["stop"] + STEP / 2, STEP)
    waves = {
        "v(clk)": ramp(time, bench.clock_edges(timing)),
        "v(rst_n)": ramp(time, [timing["release"]]),
        "v(d9)": ramp(time, bench.bit_edges(sequence, timing["opens"], 1)),
        "v(d8)": ramp(time, bench.bit_edges(sequence, timing["opens"], 0)),
    }
    for (suffix, _), flag in zip(bench.INSTANCES, flags):
        pointers = bench.rotator.pointers(flag, len(sequence) + 1)
        for line in bench.LINES:
            segment = int(line[1])
            states = []
            for k, value in enumerate(sequence):
                on = bench.rotator.segments_on
                states.append((timing["opens"][k] + settle, on(np.array([value]), pointers[k:k + 1])[0, segment]))
                states.append((timing["closes"][k] + hold,
                               on(np.array([value]), pointers[k + 1:k + 2])[0, segment]))
            edges = line_edges(states)
            if flip and flip[:2] == (suffix, line):
                close = timing["closes"][flip[2]]
                edges = sorted(edges + [close - 0.5e-9, close - 0.01e-9])
            waves[f"v({line}_{suffix})"] = ramp(time, edges)
        waves[f"i(v{suffix})"] = np.full(time.size, -60e-6)
    return time, waves


def test_plan_releases_reset_in_the_low_phase_before_cycle_zero():
    timing = bench.plan()
    assert timing["opens"][0] < timing["release"] < timing["closes"][0]
    assert np.allclose(timing["closes"] - timing["opens"], bench.HALF)
    assert timing["closes"].size == len(bench.SEQUENCE)


def test_stimulus_holds_every_change_of_v():
    changes = set(zip(bench.SEQUENCE[:-1], bench.SEQUENCE[1:]))
    assert changes == {(a, b) for a in range(4) for b in range(4)}
    text = bench.stimulus()
    assert text.count("pwl(") == 4
    assert ".param stop=" in text


def test_model_waveforms_give_no_errors_and_their_own_timing():
    time, waves = waveforms()
    figures = bench.figures(time, waves, VDD)
    assert figures["rotator_errors"] == 0
    assert figures["rotator_cycles"] == len(bench.SEQUENCE)
    assert figures["rotator_settle_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["rotator_setup_ns"] == pytest.approx(1.7, abs=0.02)
    assert figures["rotator_hold_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["rotator_idle_ua"] == pytest.approx(-60, abs=0.1)


def test_one_wrong_cycle_is_one_error():
    time, waves = waveforms(flip=("high", "m1", 7))
    figures = bench.figures(time, waves, VDD)
    assert figures["rotator_errors_high"] == 1
    assert figures["rotator_errors_low"] == 0
    assert figures["rotator_setup_ns"] < 0.02


def test_swapped_rand_en_is_caught():
    time, waves = waveforms(flags=(1, 0))
    figures = bench.figures(time, waves, VDD)
    assert figures["rotator_errors_low"] > 0
    assert figures["rotator_errors_high"] > 0


def test_a_line_later_than_the_sample_is_an_error():
    time, waves = waveforms(settle=2.45e-9)
    figures = bench.figures(time, waves, VDD)
    assert figures["rotator_errors"] > 0
    assert figures["rotator_setup_ns"] == pytest.approx(0.05, abs=0.02)


def test_reset_that_never_rises_fails():
    time, waves = waveforms()
    waves["v(rst_n)"] = np.zeros(time.size)
    with pytest.raises(BenchError, match="rst_n"):
        bench.figures(time, waves, VDD)


def test_missing_vector_and_garbled_file_fail(tmp_path):
    path = tmp_path / "rotator.txt"
    path.write_text("time v(clk)\n0 0\n1e-12 0\n")
    with pytest.raises(BenchError):
        bench.read_waveforms(path, bench.vectors())
    path.write_text("time v(clk)\n0 zero\n")
    with pytest.raises(BenchError):
        bench.read_waveforms(path, ["v(clk)"])


def test_netlist_without_wire_capacitance_fails():
    text = ".subckt msb_rotator clk rst_n rand_en d9 d8 m2 m1 m0 avdd avss\nX1 a b avdd avss cell\n.ends\n"
    with pytest.raises(BenchError, match="no wire capacitance"):
        bench.wire_capacitance(text, "msb_rotator.spice")
    with pytest.raises(BenchError, match="not understood"):
        bench.wire_capacitance(text.replace(".ends", "Cwire_a a avss 1e-15 extra\n.ends"), "msb_rotator.spice")
    count, total = bench.wire_capacitance(text.replace(".ends", "Cwire_a a avss 1e-15\nCwire_b b avss 2e-15\n.ends"),
                                          "msb_rotator.spice")
    assert count == 2
    assert total == pytest.approx(3e-15)
