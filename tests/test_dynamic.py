import dataclasses
import json

import numpy as np
import pytest

from model import dynamic, linearity, spectrum, static

UNIT = 8e-6
PERIOD = 5e-9
POINTS = 32
STEP = PERIOD / POINTS


def ideal(delay=0.5e-9, **changes):
    """Exact binary segments, one delay, a step that completes within one grid step, no noise."""
    time = np.array([-1e-9, 0.0, STEP, 3e-9])
    shape = np.array([0.0, 0.0, 1.0, 1.0])
    currents = UNIT * static.WEIGHTS
    zeros = np.zeros(static.LINES)
    parameters = dynamic.Parameters(
        period=PERIOD, load_resistance=50.0,
        segment_p=currents.copy(), segment_n=currents.copy(), idle_p=0.0, idle_n=0.0,
        conductance_p=zeros, conductance_n=zeros, conductance_idle_p=0.0, conductance_idle_n=0.0,
        capacitance_p=zeros, capacitance_n=zeros, capacitance_idle_p=0.0, capacitance_idle_n=0.0,
        rise_delay=np.full(static.LINES, delay), fall_delay=np.full(static.LINES, delay),
        step_rise_time=time, step_rise=shape, step_fall_time=time, step_fall=shape,
    )
    return dataclasses.replace(parameters, **changes)


def settled(record, count):
    """The last point of every period."""
    return np.asarray(record).reshape(count, POINTS)[:, -1]


def crossing(record, level, rising):
    """First grid time at which the record passes level in one direction."""
    above = record > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    index = [i for i in index if above[i] == rising]
    return index[0] * STEP


def test_settled_ramp_is_the_static_curve():
    parameters = ideal()
    record = dynamic.waveform(parameters, np.arange(256), points=POINTS)
    curve = static.differential(parameters.segment_p, parameters.segment_n)
    assert settled(record, 256) == pytest.approx(curve, abs=1e-12)


@pytest.mark.parametrize("segment", [0, 4, 9, 11])
def test_doubled_segment_moves_inl_where_the_segment_is_on(segment):
    currents = UNIT * static.WEIGHTS
    currents[segment] *= 2
    parameters = ideal(segment_p=currents, segment_n=currents)
    curve = settled(dynamic.waveform(parameters, np.arange(256), points=POINTS), 256)

    # counted in units: code n turns on n units, plus the segment's own weight once more
    weight = static.WEIGHTS[segment]
    on = static.line_table()[:, segment]
    units = np.arange(256) + weight * on
    expected = units * 255 / (255 + weight) - np.arange(256)
    assert linearity.inl(curve) == pytest.approx(expected, abs=1e-9)
    assert np.ptp(linearity.inl(curve)[on == 1] - expected[on == 1]) < 1e-9


@pytest.mark.parametrize("line, low, high", [(0, 0, 1), (4, 4, 8), (10, 64, 128)])
def test_line_delay_shifts_its_transition_exactly(line, low, high):
    codes = np.array([low, low, high, high, low, low, low, low])
    base = dynamic.waveform(ideal(delay=0.5e-9), codes, points=POINTS)
    delays = np.full(static.LINES, 0.5e-9)
    delays[line] += 7 * STEP
    moved = dynamic.waveform(ideal(rise_delay=delays, fall_delay=delays), codes, points=POINTS)
    assert moved == pytest.approx(np.roll(base, 7), abs=1e-15)


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 1.2e-9), (1.2e-9, 0.3e-9)])
def test_rise_and_fall_use_their_own_delays(rise, fall):
    codes = np.array([0, 0, 1, 1, 0, 0, 0, 0])
    parameters = ideal(rise_delay=np.full(static.LINES, rise), fall_delay=np.full(static.LINES, fall))
    record = dynamic.waveform(parameters, codes, points=POINTS)
    middle = (record.max() + record.min()) / 2
    # the step completes one grid step after the line's own instant
    assert crossing(record, middle, True) == pytest.approx(2 * PERIOD + rise + STEP, abs=STEP)
    assert crossing(record, middle, False) == pytest.approx(4 * PERIOD + fall + STEP, abs=STEP)


def test_step_shape_of_each_direction():
    time = np.array([-1e-9, 0.0, 1e-9, 4e-9])
    slow = np.array([0.0, 0.0, 1.0, 1.0])
    codes = np.array([0, 0, 255, 255, 0, 0, 0, 0])
    record = dynamic.waveform(ideal(step_fall_time=time, step_fall=slow), codes, points=POINTS)
    full = 255 * 2 * UNIT
    time_ = np.arange(record.size) * STEP
    # the rise completes one grid step after its instant, the fall takes 1 ns
    rise = 2 * PERIOD + 0.5e-9
    fall = 4 * PERIOD + 0.5e-9
    expected = -full / 2 + full * np.clip((time_ - rise) / STEP, 0, 1) - full * np.clip((time_ - fall) / 1e-9, 0, 1)
    assert record == pytest.approx(expected, abs=full * 1e-9)


def test_capacitance_delays_its_own_side():
    # outp carries 1 pF more with line 11 on, which is 50 ps at 50 ohm about the mean
    capacitance = np.zeros(static.LINES)
    capacitance[11] = 1e-12
    codes = np.array([0, 0, 0, 192, 192, 192, 0, 0])
    shifted = dynamic.extra_delays(ideal(capacitance_p=capacitance), codes)
    assert shifted[0][3] == pytest.approx(0.0)
    assert shifted[0][4] == pytest.approx(25e-12)
    assert shifted[0][1] == pytest.approx(-25e-12)
    assert shifted[1] == pytest.approx(np.zeros(8))


def quantised_sfdr(cycles, samples):
    """SFDR of the ideal 8-bit sine held for whole periods, from a plain DFT of the codes."""
    n = np.arange(samples)
    codes = np.floor(127.5 + 127.5 * np.sin(2 * np.pi * cycles * (n + 0.25) / samples) + 0.5)
    held = np.repeat(2 * codes - 255, POINTS)
    t = np.arange(held.size)
    bins = np.arange(1, samples // 2 + 1)
    spectrum_ = np.abs(np.exp(-2j * np.pi * np.outer(bins, t) / held.size) @ held)
    fundamental = spectrum_[cycles - 1]
    spectrum_[cycles - 1] = 0
    return 20 * np.log10(fundamental / spectrum_.max())


@pytest.mark.parametrize("cycles", [97, 461])
def test_ideal_model_is_limited_by_quantisation(cycles):
    record = dynamic.waveform(ideal(delay=2 * STEP), static.tone_codes(cycles, 1024), points=POINTS)
    found = spectrum.sfdr(record, cycles, 1024)
    assert found.sfdr_dbc == pytest.approx(quantised_sfdr(cycles, 1024), abs=0.01)
    assert found.sfdr_dbc > 60


def test_noise_density_and_seed():
    density = 20e-12
    parameters = ideal(noise_density=density)
    codes = np.full(4096, 100)
    record = dynamic.waveform(parameters, codes, points=POINTS, seed=3)
    noise = record - np.median(record)
    assert np.std(noise) == pytest.approx(density * np.sqrt(POINTS / (2 * PERIOD)), rel=0.02)
    assert dynamic.waveform(parameters, codes, points=POINTS, seed=3) == pytest.approx(record)
    assert not np.allclose(dynamic.waveform(parameters, codes, points=POINTS, seed=4), record)


def test_parameters_round_trip(tmp_path):
    parameters = ideal(noise_density=1e-11, notes={"source": "test"})
    path = tmp_path / "parameters.json"
    parameters.save(path)
    again = dynamic.Parameters.load(path)
    codes = static.tone_codes(97, 1024)
    assert dynamic.waveform(again, codes) == pytest.approx(dynamic.waveform(parameters, codes))
    assert again.notes == {"source": "test"}


@pytest.mark.parametrize(
    "change",
    [
        {"segment_p": np.ones(11)},
        {"rise_delay": np.full(static.LINES, np.nan)},
        {"fall_delay": np.full(static.LINES, 6e-9)},
        {"step_rise_time": np.array([0.0, 1e-9, 2e-9, 3e-9])},
        {"step_fall": np.array([0.0, 1.0])},
        {"load_resistance": -50.0},
        {"noise_density": "a lot"},
    ],
    ids=["short_segments", "nan_delay", "delay_past_period", "step_after_zero", "step_length", "negative_load",
         "not_numeric"],
)
def test_garbled_parameters_fail(change):
    with pytest.raises(static.ModelError):
        dynamic.waveform(ideal(**change), static.tone_codes(97, 1024))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    ideal().save(path)
    table = json.loads(path.read_text())
    del table["fall_delay"]
    path.write_text(json.dumps(table))
    with pytest.raises(static.ModelError):
        dynamic.Parameters.load(path)


@pytest.mark.parametrize("codes", [[5], [0, 256], [0.5, 1.5], np.zeros((4, 2), dtype=int)])
def test_bad_codes_fail(codes):
    with pytest.raises(static.ModelError):
        dynamic.waveform(ideal(), codes)


def step_record(rise, fall, edge_up=1e-9, edge_down=11e-9):
    """Twelve sel differences crossing zero at their own delays, and an output that follows."""
    time = np.arange(0, 21e-9, 10e-12)
    lines = np.empty((static.LINES, time.size))
    for line in range(static.LINES):
        up, down = edge_up + rise[line], edge_down + fall[line]
        lines[line] = np.clip((time - up) / 0.2e-9, -0.5, 0.5) - np.clip((time - down) / 0.2e-9, -0.5, 0.5) - 0.5
    output = np.interp(time, [edge_up + 0.3e-9, edge_up + 0.7e-9, edge_down + 0.3e-9, edge_down + 0.9e-9],
                       [-2e-3, 2e-3, 2e-3, -2e-3])
    return time, lines, output


VALUES = (0, 1, 0, 2, 0, 3, 2, 3, 1, 3, 0)
EDGES = 1e-9 + 5e-9 * np.arange(len(VALUES) - 1)


def pattern_record(rise, fall):
    """Sel differences of every group stepping through VALUES, each line crossing zero at its
    edge plus the delay of its direction and kind of step."""
    time = np.arange(0.0, EDGES[-1] + 5e-9, 10e-12)
    codes = [sum(value << (2 * group) for group in range(static.GROUPS)) for value in VALUES]
    kinds = dynamic.step_kinds(codes)
    lines = np.empty((static.LINES, time.size))
    for line in range(static.LINES):
        level = np.full(time.size, static.lines(codes[0])[line] - 0.5)
        for index in range(1, len(codes)):
            old, new = static.lines(codes[index - 1])[line], static.lines(codes[index])[line]
            if old == new:
                continue
            table = rise if new > old else fall
            at = EDGES[index - 1] + table[kinds[index, line], line]
            level = np.where(time >= at - 0.1e-9, np.clip((time - at) / 0.2e-9, -0.5, 0.5) * (new - old), level)
        lines[line] = level
    return time, lines


def delay_tables(first, second):
    """Tables whose lower, upper and both rows differ, line by line."""
    rows = np.array([first, second, (first + second) / 2])[:, None]
    return rows + 1e-12 * np.arange(static.LINES)


@pytest.mark.parametrize("lower, upper", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_delay_tables_read_every_kind_in_both_orders(lower, upper):
    rise, fall = delay_tables(lower, upper), delay_tables(upper, lower)
    changes = dynamic.group_step_delays(*pattern_record(rise, fall), VALUES, EDGES, EDGES[-1] + 4.9e-9)
    found_rise, found_fall = dynamic.delay_tables(changes)
    # t2 never changes on a step of the lower bit and takes the value of both there
    for table in (rise, fall):
        table[0, 1::3] = table[2, 1::3]
    assert found_rise == pytest.approx(rise, abs=2e-13)
    assert found_fall == pytest.approx(fall, abs=2e-13)


def test_line_without_a_crossing_fails():
    rise = fall = delay_tables(0.4e-9, 0.5e-9)
    time, lines = pattern_record(rise, fall)
    lines[7] = -0.5
    with pytest.raises(static.ModelError):
        dynamic.delay_tables(dynamic.group_step_delays(time, lines, VALUES, EDGES, EDGES[-1] + 4.9e-9))


def test_step_kinds_name_the_bits_that_changed():
    kinds = dynamic.step_kinds([0, 1, 3, 2, 0, 0])[:, :3]
    lower, upper, both = (dynamic.KINDS.index(kind) for kind in ("lower", "upper", "both"))
    assert list(kinds[:, 0]) == [-1, lower, upper, lower, upper, -1]
    assert np.all(dynamic.step_kinds([0, 3 << 6])[:, 9:] == both)


@pytest.mark.parametrize("lower, upper", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_t1_takes_the_delay_of_its_kind_of_step(lower, upper):
    table = np.array([np.full(static.LINES, lower), np.full(static.LINES, upper), np.full(static.LINES, 0.5e-9)])
    parameters = ideal(rise_delay=table, fall_delay=table)
    for code, delay in ((1, lower), (2, upper)):
        record = dynamic.waveform(parameters, np.array([0, 0, code, code, 0, 0, 0, 0]), points=POINTS)
        middle = (record.max() + record.min()) / 2
        assert crossing(record, middle, True) == pytest.approx(2 * PERIOD + delay + STEP, abs=STEP)


def test_step_shape_is_the_fraction_completed():
    time, _, output = step_record(np.full(12, 0.5e-9), np.full(12, 0.5e-9))
    grid, shape = dynamic.step_shape(time, output, 1e-9, 0.5e-9, 11e-9)
    assert grid[0] == pytest.approx(-0.5e-9)
    assert np.interp(0.0, grid, shape) == pytest.approx(0.5)
    assert np.interp(0.2e-9, grid, shape) == pytest.approx(1.0)
    assert shape[-1] == pytest.approx(1.0)
    grid, shape = dynamic.step_shape(time, output, 11e-9, 0.6e-9, 20e-9)
    assert np.interp(0.0, grid, shape) == pytest.approx(0.5)


def test_weighted_delay_follows_the_large_segments():
    delays = np.full(static.LINES, 0.4e-9)
    delays[9:] = 0.5e-9
    expected = (0.4e-9 * 63 + 0.5e-9 * 192) / 255
    assert dynamic.weighted_delay(delays, static.WEIGHTS) == pytest.approx(expected)


# A known delay pattern and the harmonics that it must give. To first order in the delays, a
# line that changes d later than its base delay moves the area of Ip - In by
# -(s_k[n] - s_k[n-1]) (I_k,p + I_k,n) d in period n. The harmonics of those areas, over the
# fundamental of the held codes, are what the model's continuous record must show. The
# prediction below forms the kinds of group step from the code bits itself.
BASE = 0.5e-9
TOLERANCE_DB = 0.1


def known_pattern(seed=3):
    """Extra delays of 0 to 80 ps, different for every line, direction and kind of group step."""
    rng = np.random.default_rng(seed)
    return rng.uniform(0, 80e-12, (len(dynamic.KINDS), static.LINES)), rng.uniform(0, 80e-12, (len(dynamic.KINDS), static.LINES))


def first_order_harmonics(codes, rise, fall, orders):
    codes = np.asarray(codes)
    states = static.line_table(codes)
    change = states - np.roll(states, 1, axis=0)
    bits = codes ^ np.roll(codes, 1)
    kind = np.repeat(np.stack([((bits >> (2 * group)) & 3) - 1 for group in range(static.GROUPS)], axis=1), 3, axis=1)
    extra = np.where(change > 0, rise[np.maximum(kind, 0), np.arange(static.LINES)],
                     fall[np.maximum(kind, 0), np.arange(static.LINES)])
    currents = 2 * UNIT * static.WEIGHTS
    areas = -(change * extra) @ currents
    held = states @ currents
    cycles, samples = orders[0], codes.size
    hold = abs(np.sum(np.exp(-2j * np.pi * cycles * np.arange(POINTS) / (samples * POINTS))))
    fundamental = abs(np.fft.fft(held)[cycles]) * hold
    return {order: np.fft.fft(areas)[folded(order * cycles, samples)] * POINTS / PERIOD / fundamental
            for order in orders[1:]}


def folded(position, samples):
    position %= samples
    return min(position, samples - position)


def model_harmonics(codes, rise, fall, orders):
    base = np.fft.rfft(dynamic.waveform(ideal(), codes))
    moved = np.fft.rfft(dynamic.waveform(ideal(rise_delay=BASE + rise, fall_delay=BASE + fall), codes))
    cycles, samples = orders[0], len(codes)
    return {order: (moved - base)[folded(order * cycles, samples)] / abs(base[cycles]) for order in orders[1:]}


@pytest.mark.parametrize("cycles, samples", [(97, 1024), (461, 1024), (25, 256)])
def test_known_delay_pattern_gives_its_harmonics(cycles, samples):
    codes = static.tone_codes(cycles, samples)
    rise, fall = known_pattern()
    orders = (cycles, 2, 3, 5)
    expected = first_order_harmonics(codes, rise, fall, orders)
    found = model_harmonics(codes, rise, fall, orders)
    for order in orders[1:]:
        # each harmonic above the code spurs of the held codes, and within TOLERANCE_DB of its prediction
        assert 20 * np.log10(abs(expected[order])) > -75
        assert 20 * np.log10(abs(found[order]) / abs(expected[order])) == pytest.approx(0, abs=TOLERANCE_DB)


def test_swapped_rise_and_fall_change_the_harmonics():
    # A sine's codes fall as they rise, so swapping the tables keeps each harmonic's size and
    # turns its phase: the complex harmonics are compared, and each must follow its own tables.
    codes = static.tone_codes(97, 1024)
    rise, fall = known_pattern()
    orders = (97, 2, 3)
    found = model_harmonics(codes, rise, fall, orders)
    swapped = model_harmonics(codes, fall, rise, orders)
    expected = first_order_harmonics(codes, fall, rise, orders)
    for order in orders[1:]:
        assert abs(swapped[order] - found[order]) > 0.5 * abs(found[order])
        assert 20 * np.log10(abs(swapped[order]) / abs(expected[order])) == pytest.approx(0, abs=TOLERANCE_DB)


@pytest.mark.parametrize(
    "table",
    [
        np.full((2, static.LINES), BASE),
        np.full((len(dynamic.KINDS), static.LINES + 1), BASE),
        [[BASE] * static.LINES, [BASE] * static.LINES, [BASE] * (static.LINES - 1)],
        np.where(np.arange(static.LINES) == 4, -1e-12, BASE) * np.ones((len(dynamic.KINDS), 1)),
        [["0.5n"] * static.LINES] * len(dynamic.KINDS),
        np.where(np.arange(static.LINES) == 9, np.inf, BASE) * np.ones((len(dynamic.KINDS), 1)),
    ],
    ids=["two_kinds", "thirteen_lines", "ragged", "negative", "text", "infinite"],
)
@pytest.mark.parametrize("direction", ["rise_delay", "fall_delay"])
def test_garbled_delay_table_fails(table, direction):
    with pytest.raises(static.ModelError):
        dynamic.waveform(ideal(**{direction: table}), static.tone_codes(97, 1024))
