import itertools

import numpy as np
import pytest

from model import settling

PERIOD = 5e-9
LSB = 16e-6
TAU = 0.2e-9
# launched codes, one per rising edge
CODES = [0, 0, 127, 128, 128, 127, 128, 0, 255, 255, 0, 255]


def thermometer(code, bits=8):
    lines = []
    for group in range(bits // 2):
        value = (code >> (2 * group)) & 3
        lines += [value >= 1, value >= 2, value == 3]
    return np.array(lines, dtype=float)


def waveform(tau_of_step=lambda before, after: TAU, line_delay=0.3e-9, tail=None, dips=None,
             codes=CODES, bumps=(), bits=8, lsb=LSB):
    """Clock rising at (j + 0.5) T, output an exponential after each edge. line_delay is one
    delay for every line or a mapping from (line type, "rise" or "fall") to a delay. dips maps
    (edge index, line) to the sel difference that a held line falls to 0.5 ns after that edge.
    bumps are (time, height, width) added to the output, flat-topped over width with 0.1 ns
    ramps on either side.
    """
    count = settling.line_count(bits)
    if not isinstance(line_delay, dict):
        kinds = {settling.line_type(line) for line in range(count)}
        line_delay = {(kind, edge): line_delay for kind in kinds for edge in ("rise", "fall")}
    time = np.arange(0, (len(codes) + 1) * PERIOD, 2e-12)
    # Round each edge onto its sample, so that the clock crosses half a sample ahead of the
    # output's step and the kick, read up to the crossing, sees none of it.
    phase = np.mod(time + 1e-16, PERIOD)
    clock = np.where(phase >= PERIOD / 2, 1.8, 0.0)
    output = np.full_like(time, 0.0)
    sel_p = np.zeros((count, time.size))
    previous = 0
    for j, code in enumerate(codes):
        edge = (j + 0.5) * PERIOD
        after = time >= edge
        tau = tau_of_step(previous, code)
        output[after] = code * lsb + (previous - code) * lsb * np.exp(-(time[after] - edge) / tau)
        old, new = thermometer(previous, bits), thermometer(code, bits)
        for line in range(count):
            sense = "rise" if new[line] > old[line] else "fall"
            switched = time >= edge + line_delay[(settling.line_type(line), sense)]
            sel_p[line, after & switched] = new[line]
            sel_p[line, after & ~switched] = old[line]
        previous = code
    for centre, height, width in bumps:
        output += height * np.clip((width / 2 + 0.1e-9 - np.abs(time - centre)) / 0.1e-9, 0, 1)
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


# CODES steps 127 to 128 at edges 3 and 6 and 128 to 127 at edge 5. Lines 9 (t1, held
# on) and 11 (t3, held off) of the top group keep their state there.
def test_hazard_without_dips_is_the_held_swing():
    figures = settling.analyse(*waveform())
    assert figures["hazard_v"] == pytest.approx(0.45, abs=0.002)


@pytest.mark.parametrize("dips", [{(3, 9): 0.24, (5, 11): -0.12}, {(3, 9): 0.12, (5, 11): -0.24}])
def test_hazard_least_dip_either_line(dips):
    figures = settling.analyse(*waveform(dips=dips))
    assert figures["hazard_v"] == pytest.approx(0.12, abs=0.002)


def test_hazard_dip_doubled():
    shallow = settling.analyse(*waveform(dips={(6, 11): -0.35}))
    deep = settling.analyse(*waveform(dips={(6, 11): -0.25}))
    assert 0.45 - shallow["hazard_v"] == pytest.approx(0.10, abs=0.002)
    assert 0.45 - deep["hazard_v"] == pytest.approx(0.20, abs=0.002)


def test_hazard_held_line_crossing_is_negative():
    figures = settling.analyse(*waveform(dips={(5, 9): -0.1}))
    assert figures["hazard_v"] == pytest.approx(-0.1, abs=0.002)


def test_hazard_held_low_line_crossing_is_negative():
    figures = settling.analyse(*waveform(dips={(5, 11): 0.3}))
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
    edge = 8.5 * PERIOD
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


# CODES holds 0 at edge 1, 128 at edge 4 and 255 at edge 9, each period falling at (j + 1) T
HELD = {0: 1, 128: 4, 255: 9}


def after_fall(edge, height, delay=0.5e-9):
    return ((edge + 1) * PERIOD + delay, height, 0.2e-9)


def test_flat_held_periods_have_no_kick():
    figures = settling.analyse(*waveform())
    for name in ("kick_ua", "kick_0_ua", "kick_128_ua", "kick_255_ua"):
        assert figures[name] == pytest.approx(0, abs=1e-6)


def test_known_kick():
    figures = settling.analyse(*waveform(bumps=[after_fall(HELD[128], 1.5e-6)]))
    assert figures["kick_128_ua"] == pytest.approx(1.5, abs=0.005)
    assert figures["kick_0_ua"] == pytest.approx(0, abs=0.005)
    assert figures["kick_255_ua"] == pytest.approx(0, abs=0.005)
    assert figures["kick_ua"] == pytest.approx(1.5, abs=0.005)


@pytest.mark.parametrize("heights", list(itertools.permutations([0.4e-6, -0.9e-6, 1.7e-6])))
def test_worst_kick_whichever_code(heights):
    bumps = [after_fall(HELD[code], height) for code, height in zip(settling.KICK_CODES, heights)]
    figures = settling.analyse(*waveform(bumps=bumps))
    for code, height in zip(settling.KICK_CODES, heights):
        assert figures[f"kick_{code}_ua"] == pytest.approx(abs(height) * 1e6, abs=0.005)
    assert figures["kick_ua"] == pytest.approx(1.7, abs=0.005)


def test_kick_before_falling_edge_does_not_count():
    early = ((HELD[255] + 0.5) * PERIOD + 1.0e-9, 3e-6, 0.2e-9)
    figures = settling.analyse(*waveform(bumps=[early, after_fall(HELD[255], 0.5e-6)]))
    assert figures["kick_255_ua"] == pytest.approx(0.5, abs=0.005)


def test_kick_read_up_to_next_rising_edge():
    # flat top from 0.125 to 0.075 ns before the next rising edge, after the settled sample
    late = ((HELD[0] + 1.5) * PERIOD - 0.1e-9, 0.8e-6, 0.05e-9)
    figures = settling.analyse(*waveform(bumps=[late]))
    assert figures["kick_0_ua"] == pytest.approx(0.8, abs=0.005)


def test_kick_in_stepping_period_does_not_count():
    # edge 8 steps 0 to 255 and edge 10 steps 255 to 0, either side of the held edge 9
    bumps = [after_fall(8, 3e-6), after_fall(10, 3e-6), after_fall(HELD[255], 0.5e-6)]
    figures = settling.analyse(*waveform(bumps=bumps))
    assert figures["kick_255_ua"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("codes", [
    [0, 127, 128, 128, 127, 128, 0, 255, 255, 0, 255],
    [0, 0, 127, 128, 127, 128, 0, 255, 255, 0, 255],
    [0, 0, 127, 128, 128, 127, 128, 0, 255, 0, 255],
])
def test_missing_held_period_fails(codes):
    with pytest.raises(settling.WaveformError, match="held"):
        settling.analyse(*waveform(codes=codes))


# glitch of an exponential step against the ideal step at its midpoint, tau ln 2 after the edge
STEP_V = 50 * LSB
BASE_NET = STEP_V * TAU * (np.log(2) - 1)
BASE_ABS = STEP_V * TAU * np.log(2)


def test_glitch_of_exponential_step():
    figures = settling.analyse(*waveform())
    assert abs(figures["glitch_net_pvs"]) == pytest.approx(-BASE_NET * 1e12, abs=0.001)
    assert figures["glitch_abs_pvs"] == pytest.approx(BASE_ABS * 1e12, abs=0.001)


# CODES steps 127 to 128 at edge 3 and back at edge 5
@pytest.mark.parametrize("edge, sign", [(3, 1), (3, -1), (5, 1), (5, -1)])
def test_glitch_known_excursion(edge, sign):
    # 3 ns after the edge, 4 LSB high, 0.2 ns flat with 0.1 ns ramps, so 0.96 pV s
    other = 8 - edge
    bumps = [((edge + 0.5) * PERIOD + 3e-9, sign * 4 * LSB, 0.2e-9),
             ((other + 0.5) * PERIOD + 3e-9, -sign * 2.5 * LSB, 0.2e-9)]
    figures = settling.analyse(*waveform(bumps=bumps))
    base = BASE_NET if edge == 3 else -BASE_NET
    assert figures["glitch_net_pvs"] == pytest.approx((sign * 0.96e-12 + base) * 1e12, abs=0.005)
    assert figures["glitch_abs_pvs"] == pytest.approx((0.96e-12 + BASE_ABS) * 1e12, abs=0.005)


def test_glitch_needs_both_directions():
    codes = [0, 0, 127, 128, 128, 0, 127, 128, 0, 255, 255, 0, 255]
    with pytest.raises(settling.WaveformError, match="128-to-127"):
        settling.analyse(*waveform(codes=codes))


# The 10-bit bench: 1 LSB is 2 uA, and the top lines 12 to 14 have their own delays.
LSB10 = 2e-6
CODES10 = [0, 0, 511, 512, 512, 511, 512, 0, 1023, 1023, 0, 1023]
HELD10 = {0: 1, 512: 4, 1023: 9}


def waveform10(**options):
    return waveform(codes=CODES10, bits=10, lsb=LSB10, **options)


def analyse10(time, clock, output, sel_p, sel_n):
    return settling.analyse(time, clock, output, sel_p, sel_n, bits=10)


def test_known_exponential_10bit():
    figures = analyse10(*waveform10())
    assert figures["midscale_ns"] == pytest.approx(expected(511, 512) * 1e9, abs=0.01)
    assert figures["full_scale_ns"] == pytest.approx(expected(0, 1023) * 1e9, abs=0.01)


def test_factor_of_two_is_seen_10bit():
    slow = analyse10(*waveform10(tau_of_step=lambda before, after: 2 * TAU))
    assert slow["full_scale_ns"] == pytest.approx(2 * expected(0, 1023) * 1e9, abs=0.02)


def test_kick_codes_10bit():
    assert settling.kick_codes(10) == (0, 512, 1023)
    assert settling.kick_codes(8) == settling.KICK_CODES == (0, 128, 255)


@pytest.mark.parametrize("heights", list(itertools.permutations([0.4e-6, -0.9e-6, 1.7e-6])))
def test_worst_kick_whichever_code_10bit(heights):
    bumps = [after_fall(HELD10[code], height) for code, height in zip(settling.kick_codes(10), heights)]
    figures = analyse10(*waveform10(bumps=bumps))
    for code, height in zip(settling.kick_codes(10), heights):
        assert figures[f"kick_{code}_ua"] == pytest.approx(abs(height) * 1e6, abs=0.005)
    assert figures["kick_ua"] == pytest.approx(1.7, abs=0.005)
    assert "kick_128_ua" not in figures


def test_top_line_delays_apart_10bit():
    delays = dict(DELAYS)
    delays[("top", "rise")], delays[("top", "fall")] = 0.52e-9, 0.29e-9
    figures = analyse10(*waveform10(line_delay=delays))
    for (kind, edge), value in delays.items():
        assert figures[f"delay_{kind}_{edge}_ns"] == pytest.approx(value * 1e9, abs=0.003)
    assert figures["line_skew_ps"] == pytest.approx(230, abs=3)


# CODES10 steps 511 to 512 at edge 3: lines 12 (held on) and 14 (held off) keep their state
@pytest.mark.parametrize("dips", [{(3, 12): 0.15}, {(3, 14): -0.15}])
def test_hazard_on_top_line_10bit(dips):
    figures = analyse10(*waveform10(dips=dips))
    assert figures["hazard_v"] == pytest.approx(0.15, abs=0.002)


def test_missing_top_line_fails_10bit():
    time, clock, output, sel_p, sel_n = waveform10()
    with pytest.raises(settling.WaveformError):
        analyse10(time, clock, output, sel_p[:12], sel_n[:12])


def test_8bit_codes_fail_as_10bit():
    time, clock, output, sel_p, sel_n = waveform(bits=10)
    with pytest.raises(settling.WaveformError):
        analyse10(time, clock, output, sel_p, sel_n)


def write_waveforms(path, time, clock, output, sel_p, sel_n):
    vectors = [clock, output]
    for line in range(len(sel_p)):
        vectors += [sel_p[line], sel_n[line]]
    np.savetxt(path / "settling.txt", np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_round_trip_through_file_10bit(tmp_path, capsys):
    write_waveforms(tmp_path, *waveform10())
    assert settling.main([str(tmp_path), "--bits", "10"]) == 0
    printed = capsys.readouterr().out
    assert "kick_1023_ua = " in printed and "delay_top_rise_ns = " in printed


def test_width_must_match_file(tmp_path):
    write_waveforms(tmp_path, *waveform10())
    with pytest.raises(settling.WaveformError):
        settling.main([str(tmp_path)])
    write_waveforms(tmp_path, *waveform())
    with pytest.raises(settling.WaveformError):
        settling.main([str(tmp_path), "--bits", "10"])
