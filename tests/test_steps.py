import subprocess
import sys

import numpy as np
import pytest

from model import dynamic, settling, static, steps

PERIOD = 5e-9
# clock's 50% point past each period boundary
LEAD = 0.2e-9
STEP = 2e-12
SWING = 0.9
FAILURES = (settling.WaveformError, static.ModelError)

# delay of line 0 for each direction and kind of group step, all unequal; line k adds k * 3 ps
BASE = {
    ("rise", "lower"): 0.80e-9, ("rise", "upper"): 0.78e-9, ("rise", "both"): 0.72e-9,
    ("fall", "lower"): 0.70e-9, ("fall", "upper"): 0.67e-9, ("fall", "both"): 0.74e-9,
}
LINE_STEP = 3e-12
# 0.80 ns + 11 * 3 ps on line 11 (t3, rising on a lower-bit step) less 0.67 ns on line 0
SKEW_PS = 163.0


def swapped_directions(table):
    return {("fall" if direction == "rise" else "rise", kind): value for (direction, kind), value in table.items()}


def swapped_kinds(table):
    other = {"lower": "upper", "upper": "lower", "both": "both"}
    return {(direction, other[kind]): value for (direction, kind), value in table.items()}


def expected(table, direction, kind, line):
    return table[(direction, kind)] + line * LINE_STEP


def codes():
    return [sum(value << (2 * group) for group in range(static.GROUPS)) for value in steps.LAUNCHED]


def record(table=BASE, late=None, step=STEP):
    """Clock at the pin and sel pairs of the bench's pattern, with one rising edge past the
    last step. Each line changes at its edge plus its delay from `table`, and late maps
    (edge, line) to an extra delay of that one change."""
    count = len(steps.LAUNCHED) + 1
    time = np.arange(0.0, (count + 0.4) * PERIOD, step)
    clock = np.interp(np.mod(time, PERIOD), [0, 0.15e-9, 0.25e-9, 2.65e-9, 2.75e-9, PERIOD],
                      [0, 0, 1.8, 1.8, 0, 0])
    launched = codes()
    kinds = dynamic.step_kinds(launched)
    difference = np.empty((static.LINES, time.size))
    for line in range(static.LINES):
        level = np.full(time.size, SWING * (static.lines(launched[0])[line] - 0.5))
        for edge in range(1, len(launched)):
            old, new = static.lines(launched[edge - 1])[line], static.lines(launched[edge])[line]
            if old == new:
                continue
            direction = "rise" if new > old else "fall"
            at = (edge * PERIOD + LEAD + expected(table, direction, dynamic.KINDS[kinds[edge, line]], line)
                  + (late or {}).get((edge, line), 0.0))
            ramp = np.clip((time - at) / 0.2e-9, -0.5, 0.5) * SWING * (new - old)
            level = np.where(time >= at - 0.1e-9, ramp, level)
        difference[line] = level
    return time, clock, 1.35 + difference / 2, 1.35 - difference / 2


# Ip - In at codes 0 and 255, and the output's own delay from the clock edge, which grows by
# 10 ps an edge so that a step read at the wrong edge shows
FULL = 2.04e-3
OUTPUT_DELAY = 0.5e-9
OUTPUT_STEP = 10e-12
RAMP = 0.4e-9


def output_record(time, sign=1.0):
    """Ip - In following the launched codes, each change a straight ramp that starts at its
    edge plus OUTPUT_DELAY plus OUTPUT_STEP for each edge."""
    launched = codes()
    level = np.full(time.size, FULL * (2 * launched[0] / 255 - 1))
    for edge in range(1, len(launched)):
        old, new = (FULL * (2 * code / 255 - 1) for code in launched[edge - 1:edge + 1])
        start = edge * PERIOD + LEAD + OUTPUT_DELAY + edge * OUTPUT_STEP
        level = level + (new - old) * np.clip((time - start) / RAMP, 0, 1)
    return sign * level


def dip(time, wave, centre, depth):
    """wave pulled by depth at centre, a triangle 0.4 ns wide."""
    return wave + depth * np.clip(1 - np.abs(time - centre) / 0.2e-9, 0, 1)


@pytest.mark.parametrize("table", [BASE, swapped_directions(BASE), swapped_kinds(BASE)])
def test_every_change_takes_its_own_delay(table):
    changes = steps.line_delays(*record(table))
    # t1 and t3 change once for each direction and kind, t2 twice on an upper-bit step
    assert len(changes) == 72
    for direction, kind, line, delay in changes:
        assert delay == pytest.approx(expected(table, direction, kind, line), abs=0.5e-12)
    seen = {(direction, kind, line) for direction, kind, line, _ in changes}
    assert len(seen) == 64
    assert not any(kind == "lower" and line % 3 == 1 for _, kind, line, _ in changes)


@pytest.mark.parametrize("table", [BASE, swapped_directions(BASE)])
def test_figures_name_the_earliest_and_latest_line(table):
    figures = steps.figures(steps.line_delays(*record(table)))
    # t1 is lines 0, 3, 6, 9 and t3 lines 2, 5, 8, 11
    assert figures["delay_t1_rise_lower_min_ps"] == pytest.approx(expected(table, "rise", "lower", 0) * 1e12, abs=0.5)
    assert figures["delay_t1_rise_lower_max_ps"] == pytest.approx(expected(table, "rise", "lower", 9) * 1e12, abs=0.5)
    assert figures["delay_t3_fall_upper_max_ps"] == pytest.approx(expected(table, "fall", "upper", 11) * 1e12, abs=0.5)
    assert figures["delay_t2_fall_both_min_ps"] == pytest.approx(expected(table, "fall", "both", 1) * 1e12, abs=0.5)
    assert "delay_t2_rise_lower_min_ps" not in figures
    assert len(figures) == 2 * 16 + 1


@pytest.mark.parametrize("table", [BASE, swapped_directions(BASE), swapped_kinds(BASE)])
def test_skew_spans_every_delay(table):
    figures = steps.figures(steps.line_delays(*record(table)))
    assert figures["group_step_skew_ps"] == pytest.approx(SKEW_PS, abs=0.5)


def test_skew_doubled():
    doubled = {key: 0.3e-9 + 2 * (value - 0.3e-9) for key, value in BASE.items()}
    # the line steps double too
    late = {}
    launched = codes()
    for edge in range(1, len(launched)):
        for line in np.flatnonzero(static.lines(launched[edge]) != static.lines(launched[edge - 1])):
            late[(edge, line)] = line * LINE_STEP
    figures = steps.figures(steps.line_delays(*record(doubled, late)))
    assert figures["group_step_skew_ps"] == pytest.approx(2 * SKEW_PS, abs=0.5)


def test_even_delays_give_no_skew():
    even = {key: 0.75e-9 for key in BASE}
    late = {(edge, line): -line * LINE_STEP for edge in range(len(steps.LAUNCHED)) for line in range(static.LINES)}
    figures = steps.figures(steps.line_delays(*record(even, late)))
    assert figures["group_step_skew_ps"] == pytest.approx(0, abs=0.5)


# t2 of group 0 rises on the upper-bit steps 0 to 2 (edge 5) and 1 to 3 (edge 11)
@pytest.mark.parametrize("edge", [5, 11])
def test_each_repeated_change_counts(edge):
    figures = steps.figures(steps.line_delays(*record(late={(edge, 1): 0.2e-9})))
    assert figures["delay_t2_rise_upper_max_ps"] == pytest.approx(783 + 200, abs=0.5)
    assert figures["delay_t2_rise_upper_min_ps"] == pytest.approx(783, abs=0.5)
    assert figures["group_step_skew_ps"] == pytest.approx(983 - 670, abs=0.5)


def test_tables_for_the_model():
    rise, fall = dynamic.delay_tables(steps.line_delays(*record(late={(11, 1): 0.2e-9})))
    lower, upper, both = (dynamic.KINDS.index(kind) for kind in ("lower", "upper", "both"))
    assert rise[lower, 3] == pytest.approx(expected(BASE, "rise", "lower", 3), abs=0.5e-12)
    assert fall[upper, 11] == pytest.approx(expected(BASE, "fall", "upper", 11), abs=0.5e-12)
    assert fall[both, 7] == pytest.approx(expected(BASE, "fall", "both", 7), abs=0.5e-12)
    # t2 of group 0 rises twice on an upper-bit step, once 200 ps late
    assert rise[upper, 1] == pytest.approx(expected(BASE, "rise", "upper", 1) + 0.1e-9, abs=0.5e-12)


def test_stuck_line_fails():
    time, clock, sel_p, sel_n = record()
    sel_p[7] = sel_n[7] - 0.5
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p, sel_n)


def test_swapped_pair_fails():
    time, clock, sel_p, sel_n = record()
    sel_p[4], sel_n[4] = sel_n[4].copy(), sel_p[4].copy()
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p, sel_n)


# line 2 (t3 of group 0) stays off over the settled period after edge 1 and over the
# 0 to 1 step at edge 3, and line 0 (t1) stays on over the 3 to 2 step at edge 8
@pytest.mark.parametrize("edge, line", [(1, 2), (3, 2), (8, 0)])
def test_held_line_crossing_fails(edge, line):
    time, clock, sel_p, sel_n = record()
    centre = edge * PERIOD + LEAD + 0.8e-9
    sign = -1 if sel_p[line][np.searchsorted(time, centre)] > sel_n[line][np.searchsorted(time, centre)] else 1
    sel_p[line] = dip(time, sel_p[line], centre, sign * 0.6)
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p, sel_n)


def test_held_line_dip_without_crossing_passes():
    time, clock, sel_p, sel_n = record()
    sel_p[2] = dip(time, sel_p[2], 3 * PERIOD + LEAD + 0.8e-9, 0.3)
    assert len(steps.line_delays(time, clock, sel_p, sel_n)) == 72


def test_line_crossing_back_fails():
    time, clock, sel_p, sel_n = record()
    # line 9 (t1 of group 3) rises on the 0 to 1 step, then falls back through zero
    sel_p[9] = dip(time, sel_p[9], 3 * PERIOD + LEAD + 2.0e-9, -1.0)
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p, sel_n)


def test_line_turning_back_in_the_last_step_fails():
    time, clock, sel_p, sel_n = record()
    # line 9 falls on the last step (3 to 0, edge 12), then rises again and stays there
    back = time >= 12 * PERIOD + LEAD + 2.0e-9
    sel_p[9] = sel_p[9] + 1.0 * back
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p, sel_n)


def test_change_after_the_next_edge_fails():
    with pytest.raises(FAILURES):
        steps.line_delays(*record(late={(7, 5): PERIOD}))


def test_short_record_fails():
    time, clock, sel_p, sel_n = record()
    keep = time < (len(steps.LAUNCHED) - 0.5) * PERIOD
    with pytest.raises(FAILURES):
        steps.line_delays(time[keep], clock[keep], sel_p[:, keep], sel_n[:, keep])


def test_missing_line_fails():
    time, clock, sel_p, sel_n = record()
    with pytest.raises(FAILURES):
        steps.line_delays(time, clock, sel_p[:11], sel_n[:11])


def write(folder, time, clock, sel_p, sel_n, output=None):
    """The columns of the steps bench's wrdata: time and clock, the sel pairs, then Ip - In."""
    vectors = [clock]
    for line in range(static.LINES):
        vectors += [sel_p[line], sel_n[line]]
    vectors.append(output_record(time) if output is None else output)
    np.savetxt(folder / "steps.txt", np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_round_trip_through_file(tmp_path, capsys):
    write(tmp_path, *record())
    assert steps.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["group_step_skew_ps"]) == pytest.approx(SKEW_PS, abs=0.5)


def test_read_keeps_every_column_in_place(tmp_path):
    time, clock, sel_p, sel_n = record()
    output = output_record(time)
    write(tmp_path, time, clock, sel_p, sel_n, output)
    found = steps.read(tmp_path)
    for got, wanted in zip(found, (time, clock, sel_p, sel_n, output)):
        assert got == pytest.approx(wanted, abs=1e-15)


def test_full_scale_steps_are_in_the_pattern():
    assert steps.LAUNCHED[steps.FULL_RISE - 1:steps.FULL_RISE + 1] == (0, 3)
    assert steps.LAUNCHED[steps.FULL_FALL - 1:steps.FULL_FALL + 1] == (3, 0)


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.42e-9, 0.61e-9), (0.61e-9, 0.42e-9)])
def test_step_shapes_are_timed_from_their_own_edge(rise_delay, fall_delay):
    time, clock, *_ = record()
    (rise_time, rise), (fall_time, fall), levels = steps.step_shapes(time, clock, output_record(time),
                                                                     rise_delay, fall_delay)
    assert levels == pytest.approx([-FULL, FULL, FULL, -FULL], rel=1e-9)
    for grid, shape, edge, delay in ((rise_time, rise, steps.FULL_RISE, rise_delay),
                                     (fall_time, fall, steps.FULL_FALL, fall_delay)):
        # from the launching edge to the next one, half done halfway up the output's ramp
        assert grid[0] == pytest.approx(-delay, abs=1e-15)
        assert grid[-1] == pytest.approx(PERIOD - delay, abs=1e-13)
        half = OUTPUT_DELAY + edge * OUTPUT_STEP + RAMP / 2 - delay
        assert np.interp(half, grid, shape) == pytest.approx(0.5, abs=1e-3)
        assert shape[0] == pytest.approx(0.0, abs=1e-9) and shape[-1] == pytest.approx(1.0, abs=1e-9)


def test_step_shapes_refuse_an_inverted_output():
    time, clock, *_ = record()
    with pytest.raises(FAILURES):
        steps.step_shapes(time, clock, output_record(time, sign=-1.0), 0.42e-9, 0.42e-9)


def test_step_shapes_refuse_a_record_without_the_last_edge():
    time, clock, *_ = record()
    keep = time < len(steps.LAUNCHED) * PERIOD
    with pytest.raises(FAILURES):
        steps.step_shapes(time[keep], clock[keep], output_record(time)[keep], 0.42e-9, 0.42e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FAILURES):
        steps.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "steps.txt").write_text("0 1 2\nthree four\n")
    with pytest.raises(FAILURES):
        steps.main([str(tmp_path)])


@pytest.mark.parametrize("keep", [slice(0, -2), slice(2, None)], ids=["without_output", "without_clock"])
def test_file_without_every_column_fails(tmp_path, keep):
    time, clock, sel_p, sel_n = record()
    write(tmp_path, time, clock, sel_p, sel_n)
    table = np.loadtxt(tmp_path / "steps.txt")
    np.savetxt(tmp_path / "steps.txt", table[:, keep])
    with pytest.raises(FAILURES):
        steps.main([str(tmp_path)])


def test_command_exits_non_zero_with_a_message(tmp_path):
    (tmp_path / "steps.txt").write_text("garbage\n")
    result = subprocess.run([sys.executable, "-m", "model.steps", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("steps:")
    assert "group_step_skew_ps" not in result.stdout
