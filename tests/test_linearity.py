import numpy as np
import pytest

from model import linearity

UNIT = 16e-6
CODES = np.arange(256)


def curve_with_steps(errors):
    """Ideal staircase of 16 uA steps, with {step: error in LSB} added; step n runs from code n to n + 1."""
    steps = np.ones(255)
    for step, error in errors.items():
        steps[step] += error
    return 0.1e-3 + UNIT * np.concatenate(([0.0], np.cumsum(steps)))


def test_ideal_curve():
    curve = curve_with_steps({})
    assert linearity.lsb(curve) == pytest.approx(UNIT, rel=1e-12)
    assert linearity.worst(linearity.dnl(curve)) < 1e-9
    assert linearity.worst(linearity.inl(curve)) < 1e-9


def test_narrow_step_known_answer():
    # step 127 to 128 is 0.3 LSB wide, so the endpoints span 254.3 units
    curve = curve_with_steps({127: -0.7})
    lsb = 254.3 / 255
    assert linearity.lsb(curve) == pytest.approx(UNIT * lsb, rel=1e-12)

    dnl = linearity.dnl(curve)
    assert dnl.shape == (255,)
    assert dnl[127] == pytest.approx(0.3 / lsb - 1, abs=1e-9)
    assert np.delete(dnl, 127) == pytest.approx(np.full(254, 1 / lsb - 1), abs=1e-9)

    inl = linearity.inl(curve)
    assert inl.shape == (256,)
    assert inl[0] == pytest.approx(0, abs=1e-9)
    assert inl[255] == pytest.approx(0, abs=1e-9)
    assert inl[127] == pytest.approx(127 * 0.7 / 254.3, abs=1e-9)
    assert inl[128] == pytest.approx(-127 * 0.7 / 254.3, abs=1e-9)

    assert linearity.worst(dnl) == pytest.approx(1 - 0.3 / lsb, abs=1e-9)
    assert linearity.worst(inl) == pytest.approx(127 * 0.7 / 254.3, abs=1e-9)


def test_factor_of_two_is_seen():
    single = curve_with_steps({64: 0.2})
    double = curve_with_steps({64: 0.4})
    assert linearity.worst(linearity.dnl(double)) == pytest.approx(
        2 * linearity.worst(linearity.dnl(single)), rel=0.01)
    assert linearity.worst(linearity.inl(double)) == pytest.approx(
        2 * linearity.worst(linearity.inl(single)), rel=0.01)

    # the LSB follows the scale, the errors in LSB do not
    assert linearity.lsb(2 * single) == pytest.approx(2 * linearity.lsb(single), rel=1e-12)
    assert linearity.worst(linearity.dnl(2 * single)) == pytest.approx(
        linearity.worst(linearity.dnl(single)), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.25), (-0.25, 0.4), (-0.4, 0.25), (0.25, -0.4)])
def test_worst_step_in_either_order(first, second):
    curve = curve_with_steps({63: first, 191: second})
    lsb = (255 + first + second) / 255
    expected = max(abs((1 + first) / lsb - 1), abs((1 + second) / lsb - 1))
    assert linearity.worst(linearity.dnl(curve)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.6, -0.35), (-0.35, 0.6), (-0.6, 0.35), (0.35, -0.6)])
def test_worst_bow_in_either_order(first, second):
    # two plateaus of INL, codes 33 to 64 and 161 to 192, with the endpoints left in place
    inl = linearity.inl(curve_with_steps({32: first, 64: -first, 160: second, 192: -second}))
    assert inl[48] == pytest.approx(first, abs=1e-9)
    assert inl[176] == pytest.approx(second, abs=1e-9)
    assert linearity.worst(inl) == pytest.approx(0.6, abs=1e-9)


def test_worst_picks_either_sign():
    assert linearity.worst([0.1, -0.7, 0.5]) == pytest.approx(0.7)
    assert linearity.worst([0.1, 0.7, -0.5]) == pytest.approx(0.7)


@pytest.mark.parametrize(
    "curve",
    [
        None,
        [],
        curve_with_steps({})[:255],
        np.append(curve_with_steps({}), 4.2e-3),
        np.vstack([curve_with_steps({})] * 2),
        np.where(CODES == 100, np.nan, curve_with_steps({})),
        np.where(CODES == 200, np.inf, curve_with_steps({})),
        curve_with_steps({})[::-1],
        np.full(256, 1e-3),
        ["1e-3"] * 255 + ["x"],
    ],
    ids=["missing", "empty", "short", "long", "two_dimensional", "nan", "infinite", "falling", "flat",
         "garbled_text"],
)
def test_bad_curve_fails(curve):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl(curve)
    with pytest.raises(linearity.LinearityError):
        linearity.inl(curve)
