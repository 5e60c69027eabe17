import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement_bench as bench  # noqa: E402
from model import static  # noqa: E402

UNIT = 8e-6
CURRENTS = UNIT * static.WEIGHTS


def ideal():
    return bench.model_output(CURRENTS, CURRENTS, 0.0, 0.0)


def log(values):
    return "\n".join(f"sample_{n} = {value}" for n, value in enumerate(values))


def pwl_levels(text, bit, times):
    """Voltage of data source vd<bit> at the given times, read back from the deck text."""
    lines = text.splitlines()
    start = lines.index(f"vd{bit} din{bit} 0 pwl(")
    words = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].replace(")", "").split()
    points = [(float(words[i].rstrip("n")) * 1e-9, 1.0 if words[i + 1] == "{vdd}" else 0.0)
              for i in range(0, len(words), 2)]
    return np.interp(times, [t for t, _ in points], [v for _, v in points])


def test_ideal_model_lsb_is_two_units():
    model, lsb = ideal()
    assert lsb == pytest.approx(2 * UNIT)
    assert model[0] == pytest.approx(-255 * UNIT)
    assert model[-1] == pytest.approx(255 * UNIT)
    assert model[1] == pytest.approx((2 * 4 - 255) * UNIT)


@pytest.mark.parametrize("scale", [1, 2])
def test_known_difference_read_exactly(scale):
    model, lsb = ideal()
    transistor = model.copy()
    transistor[20] += scale * 0.12 * lsb
    result = bench.errors(transistor, model, lsb)
    assert result["max_error_lsb"] == pytest.approx(scale * 0.12)
    assert result["mean_error_lsb"] == pytest.approx(scale * 0.12 / bench.STEPS)
    assert result["worst_step"] == 20
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["full_scale_error_lsb"] == pytest.approx(0, abs=1e-12)


def test_gain_error_shows_at_the_endpoints():
    model, lsb = ideal()
    result = bench.errors(model * 1.001, model, lsb)
    # 0.1% of 255 units on either side
    assert result["zero_error_lsb"] == pytest.approx(-0.1275)
    assert result["full_scale_error_lsb"] == pytest.approx(0.1275)
    assert result["max_error_lsb"] == pytest.approx(0.1275)
    assert abs(result["mean_error_lsb"]) < 0.01


@pytest.mark.parametrize("first, second", [(0.1, -0.25), (-0.25, 0.1), (0.25, -0.1), (-0.1, 0.25)])
def test_largest_error_picked_in_either_order(first, second):
    model, lsb = ideal()
    transistor = model.copy()
    transistor[5] += first * lsb
    transistor[40] += second * lsb
    result = bench.errors(transistor, model, lsb)
    assert result["max_error_lsb"] == pytest.approx(0.25)
    assert result["worst_step"] == (5 if abs(first) > abs(second) else 40)


def test_deck_loads_each_code_a_period_before_its_sample():
    codes = bench.sequence()
    text = bench.transistor_deck(bench.TEMPLATE.read_text(), "/h.spice", "/n.spice", codes)
    # levels at each rising clock edge, 0.2 ns past each period boundary
    edges = np.arange(len(codes)) * bench.PERIOD + 0.2e-9
    loaded = sum(pwl_levels(text, bit, edges).astype(int) << bit for bit in range(bench.BITS))
    assert loaded.tolist() == codes.tolist()
    assert codes[bench.LEAD:].tolist() == bench.RAMP.tolist()
    assert bench.RAMP[0] == 0 and bench.RAMP[-1] == 255 and bench.RAMP.size == 64
    # the last code is read at the end of the run
    assert f"tran 5n {len(codes) * 5}n 0 50p" in text
    assert f"let sample_{len(codes)} = idiff[{len(codes)}]" in text
    assert f"sample_{len(codes) + 1}" not in text


def test_settled_samples_follow_the_latency():
    model, lsb = ideal()
    count = len(bench.sequence()) + 1
    record = np.full(count, -255 * UNIT)
    # ramp code k is loaded at edge LEAD + k and read just before the next
    record[bench.LEAD + 1:] = model
    table = bench.records(log(record))
    settled = bench.settled(bench.samples(table, count))
    assert bench.errors(settled, model, lsb)["max_error_lsb"] < 1e-6


@pytest.mark.parametrize("shift", [-1, 1])
def test_one_period_off_is_a_large_error(shift):
    model, lsb = ideal()
    count = len(bench.sequence()) + 1
    record = np.full(count + 1, -255 * UNIT)
    record[bench.LEAD + 1 + shift:][:bench.STEPS] = model
    settled = bench.settled(record[:count])
    assert bench.errors(settled, model, lsb)["max_error_lsb"] > 3


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines[:5] + lines[6:],
        lambda lines: lines[:-1],
        lambda lines: lines[:7] + ["sample_7 = nan"] + lines[8:],
        lambda lines: lines[:9] + ["sample_9 = 1.2.3e-3"] + lines[10:],
        lambda lines: lines[:9] + ["sample_9 = -1.0e-03x"] + lines[10:],
        lambda lines: lines + ["sample_3 = 1e-3"],
        lambda lines: lines[:4] + ["Error: timestep too small"] + lines[4:],
        lambda lines: [],
    ],
    ids=["missing", "short", "nan", "garbled", "trailing_text", "printed_twice", "error_line", "empty"],
)
def test_bad_sample_record_fails(edit):
    model, _ = ideal()
    count = len(bench.sequence()) + 1
    record = np.full(count, -255 * UNIT)
    record[bench.LEAD + 1:] = model
    lines = log(record).splitlines()
    with pytest.raises(bench.BenchError):
        bench.settled(bench.samples(bench.records("\n".join(edit(lines))), count))


def test_short_record_cannot_give_the_ramp():
    with pytest.raises(bench.BenchError):
        bench.settled(np.zeros(bench.LEAD + bench.STEPS))


@pytest.mark.parametrize(
    "transistor",
    [np.zeros(63), np.where(np.arange(64) == 3, np.nan, 0.0)],
    ids=["short", "nan"],
)
def test_comparison_refuses_bad_input(transistor):
    model, lsb = ideal()
    with pytest.raises(bench.BenchError):
        bench.errors(transistor, model, lsb)
