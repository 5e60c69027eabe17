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


def waveform(tau_of_step=lambda before, after: TAU, line_delay=0.3e-9, tail=None, dips=None):
    """Clock rising at (j + 0.5) T, output an exponential after each edge. line_delay is one
    delay for every line or a mapping from (line type, "rise" or "fall") to a delay. dips maps
    (edge index, line) to the sel difference that a held line falls to 0.5 ns after that edge.
    """
    if not isinstance(line_delay, dict):
        line_delay = {(kind, edge): line_delay for kind in settling.LINE_TYPES for edge in ("rise", "fall")}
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
        for line in range(12):
            sense = "rise" if new[line] > old[line] else "fall"
            switched = time >= edge + line_delay[(settling.LINE_TYPES[line % 3], sense)]
            sel_p[line, after & switched] = new[line]
            sel_p[line, after & ~switched] = old[line]
        previous = code
    sel_p = 1.35 + 0.45 * sel_p
    sel_n = 3.15 - sel_p
    for (j, line), least in (dips or {}).items():
        # triangular dip of the difference, 0.4 ns wide
        centre = (j + 0.5) * PERIOD + 0.5e-9
        shape = np.clip(1 - np.abs(time - centre) / 0.2e-9, 0, 1)
        held = sel_p[line] - sel_n[line]
        difference = held + (least - held) * shape
        common = (sel_p[line] + sel_n[line]) / 2
        sel_p[line], sel_n[line] = common + difference / 2, common - difference / 2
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


# rise and fall delays of each line type, all unequal
DELAYS = {
    ("t1", "rise"): 0.31e-9, ("t1", "fall"): 0.43e-9,
    ("t2", "rise"): 0.36e-9, ("t2", "fall"): 0.39e-9,
    ("t3", "rise"): 0.47e-9, ("t3", "fall"): 0.34e-9,
}


def swapped(delays):
    return {(kind, "fall" if edge == "rise" else "rise"): value for (kind, edge), value in delays.items()}


@pytest.mark.parametrize("delays", [DELAYS, swapped(DELAYS)])
def test_line_delays_and_edge_sense(delays):
    figures = settling.analyse(*waveform(line_delay=delays))
    for (kind, edge), value in delays.items():
        assert figures[f"delay_{kind}_{edge}_ns"] == pytest.approx(value * 1e9, abs=0.003)


@pytest.mark.parametrize("delays", [DELAYS, swapped(DELAYS)])
def test_line_skew(delays):
    figures = settling.analyse(*waveform(line_delay=delays))
    assert figures["line_skew_ps"] == pytest.approx(160, abs=3)


def test_line_skew_zero_and_doubled():
    even = settling.analyse(*waveform(line_delay=0.4e-9))
    assert even["line_skew_ps"] == pytest.approx(0, abs=3)
    spread = {key: 0.3e-9 + 2 * (value - 0.3e-9) for key, value in DELAYS.items()}
    assert settling.analyse(*waveform(line_delay=spread))["line_skew_ps"] == pytest.approx(320, abs=3)


# CODES steps 127 to 128 at edges 2 and 4 and 128 to 127 at edge 3. Lines 9 (t1, held
# on) and 11 (t3, held off) of the top group keep their state there.
def test_hazard_without_dips_is_the_held_swing():
    figures = settling.analyse(*waveform())
    assert figures["hazard_v"] == pytest.approx(0.45, abs=0.002)


@pytest.mark.parametrize("dips", [{(2, 9): 0.24, (3, 11): -0.12}, {(2, 9): 0.12, (3, 11): -0.24}])
def test_hazard_least_dip_either_line(dips):
    figures = settling.analyse(*waveform(dips=dips))
    assert figures["hazard_v"] == pytest.approx(0.12, abs=0.002)


def test_hazard_dip_doubled():
    shallow = settling.analyse(*waveform(dips={(4, 11): -0.35}))
    deep = settling.analyse(*waveform(dips={(4, 11): -0.25}))
    assert 0.45 - shallow["hazard_v"] == pytest.approx(0.10, abs=0.002)
    assert 0.45 - deep["hazard_v"] == pytest.approx(0.20, abs=0.002)


def test_hazard_held_line_crossing_is_negative():
    figures = settling.analyse(*waveform(dips={(3, 9): -0.1}))
    assert figures["hazard_v"] == pytest.approx(-0.1, abs=0.002)


def test_hazard_held_low_line_crossing_is_negative():
    figures = settling.analyse(*waveform(dips={(3, 11): 0.3}))
    assert figures["hazard_v"] == pytest.approx(-0.3, abs=0.002)


def test_missing_sel_line_fails():
    time, clock, output, sel_p, sel_n = waveform()
    with pytest.raises(settling.WaveformError):
        settling.analyse(time, clock, output, sel_p[:11], sel_n[:11])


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
