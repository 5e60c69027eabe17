import numpy as np
import pytest

from model import settling

PERIOD = 5e-9
LSB = 16e-6
TAU = 0.2e-9
# launched codes, one per rising edge
CODES = [0, 127, 128, 127, 128, 0, 255, 0, 255, 0]


def thermometer(code):
    lines = []
    for group in range(4):
        value = (code >> (2 * group)) & 3
        lines += [value >= 1, value >= 2, value == 3]
    return np.array(lines, dtype=float)


def waveform(tau_of_step=lambda before, after: TAU, line_delay=0.3e-9, tail=None):
    """Clock rising at (j + 0.5) T, output an exponential after each edge."""
    time = np.arange(0, (len(CODES) + 1) * PERIOD, 2e-12)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase >= PERIOD / 2, 1.8, 0.0)
    output = np.full_like(time, 0.0)
    sel_p = np.zeros((12, time.size))
    previous = 0
    for j, code in enumerate(CODES):
        edge = (j + 0.5) * PERIOD
        after = time >= edge
        tau = tau_of_step(previous, code)
        output[after] = code * LSB + (previous - code) * LSB * np.exp(-(time[after] - edge) / tau)
        old, new = thermometer(previous), thermometer(code)
        switched = time >= edge + line_delay
        for line in range(12):
            sel_p[line, switched] = new[line]
            sel_p[line, after & ~switched] = old[line]
        previous = code
    sel_p = 1.35 + 0.45 * sel_p
    sel_n = 3.15 - sel_p
    return time, clock, output, sel_p, sel_n


def expected(before, after, tau=TAU):
    return tau * np.log(abs(after - before) / 0.5)


def test_known_exponential():
    figures = settling.analyse(*waveform())
    assert figures["midscale_ns"] == pytest.approx(expected(127, 128) * 1e9, abs=0.01)
    assert figures["full_scale_ns"] == pytest.approx(expected(0, 255) * 1e9, abs=0.01)
    assert figures["worst_ns"] == figures["full_scale_ns"]


def test_factor_of_two_is_seen():
    slow = settling.analyse(*waveform(lambda before, after: 2 * TAU))
    assert slow["full_scale_ns"] == pytest.approx(2 * expected(0, 255) * 1e9, abs=0.02)


def test_worst_direction_either_order():
    up_slow = settling.analyse(*waveform(lambda before, after: 2 * TAU if after > before else TAU))
    down_slow = settling.analyse(*waveform(lambda before, after: 2 * TAU if after < before else TAU))
    for figures in (up_slow, down_slow):
        assert figures["midscale_ns"] == pytest.approx(2 * expected(127, 128) * 1e9, abs=0.02)
        assert figures["full_scale_ns"] == pytest.approx(2 * expected(0, 255) * 1e9, abs=0.02)


def test_line_delays_and_edge_sense():
    figures = settling.analyse(*waveform(line_delay=0.4e-9))
    for kind in settling.LINE_TYPES:
        assert figures[f"delay_{kind}_rise_ns"] == pytest.approx(0.4, abs=0.005)
        assert figures[f"delay_{kind}_fall_ns"] == pytest.approx(0.4, abs=0.005)


def test_swapped_sel_pair_fails():
    time, clock, output, sel_p, sel_n = waveform()
    with pytest.raises(settling.WaveformError):
        settling.analyse(time, clock, output, sel_n, sel_p)


def test_band_checked_to_end_of_period():
    time, clock, output, sel_p, sel_n = waveform()
    # a kick of 2 LSB late in the period after the first 0-to-255 step
    edge = 6.5 * PERIOD
    kick = (time > edge + 3.0e-9) & (time < edge + 3.2e-9)
    output = output.copy()
    output[kick] += 2 * LSB
    figures = settling.analyse(time, clock, output, sel_p, sel_n)
    assert figures["full_scale_ns"] == pytest.approx(3.2, abs=0.01)


def test_round_trip_through_file(tmp_path):
    time, clock, output, sel_p, sel_n = waveform()
    vectors = [clock, output]
    for line in range(12):
        vectors += [sel_p[line], sel_n[line]]
    table = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(tmp_path / "settling.txt", table)
    assert settling.main([str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(settling.WaveformError):
        settling.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "settling.txt").write_text("0 1 2\nthree four\n")
    with pytest.raises(settling.WaveformError):
        settling.main([str(tmp_path)])


def test_truncated_file_fails(tmp_path):
    time, clock, output, sel_p, sel_n = waveform()
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time, clock, time, output]))
    with pytest.raises(settling.WaveformError):
        settling.main([str(tmp_path)])


def test_flat_output_fails():
    time, clock, output, sel_p, sel_n = waveform()
    with pytest.raises(settling.WaveformError):
        settling.analyse(time, clock, np.zeros_like(output), sel_p, sel_n)
