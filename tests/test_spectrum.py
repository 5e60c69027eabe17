import numpy as np
import pytest

from model import spectrum

SAMPLES = 1024
POINTS = 32
CYCLES = 97


def tone(cycles=CYCLES, spurs=(), samples=SAMPLES, points=POINTS):
    """Unit sine plus spurs given as (bin, level in dBc), on `points` values a period."""
    t = np.arange(samples * points) / points
    record = np.sin(2 * np.pi * cycles * t / samples)
    for bin_, level in spurs:
        record += 10 ** (level / 20) * np.cos(2 * np.pi * bin_ * t / samples + 0.3)
    return record


@pytest.mark.parametrize("level", [-48.0, -61.3, -75.0])
def test_harmonic_read_at_its_level(level):
    found = spectrum.sfdr(tone(spurs=[(2 * CYCLES, level)]), CYCLES, SAMPLES)
    assert found.sfdr_dbc == pytest.approx(-level, abs=0.1)
    assert found.spur_bin == 2 * CYCLES


def test_doubled_spur_reads_six_db_worse():
    single = spectrum.sfdr(tone(spurs=[(3 * CYCLES, -60.0)]), CYCLES, SAMPLES).sfdr_dbc
    double = spectrum.sfdr(tone(spurs=[(3 * CYCLES, -60.0 + 20 * np.log10(2))]), CYCLES, SAMPLES).sfdr_dbc
    assert single - double == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("first, second", [(-50.0, -58.0), (-58.0, -50.0)])
def test_largest_spur_picked_in_either_order(first, second):
    found = spectrum.sfdr(tone(spurs=[(194, first), (291, second)]), CYCLES, SAMPLES)
    assert found.spur_bin == (194 if first > second else 291)
    assert found.sfdr_dbc == pytest.approx(50.0, abs=0.1)


def test_spur_at_nyquist_counts_and_image_above_does_not():
    found = spectrum.sfdr(tone(spurs=[(SAMPLES // 2, -55.0), (SAMPLES - CYCLES, -40.0)]), CYCLES, SAMPLES)
    assert found.spur_bin == SAMPLES // 2
    assert found.sfdr_dbc == pytest.approx(55.0, abs=0.1)


def test_dc_is_not_a_spur():
    found = spectrum.sfdr(tone(spurs=[(5, -70.0)]) + 3.0, CYCLES, SAMPLES)
    assert found.spur_bin == 5


def test_one_point_a_period():
    found = spectrum.sfdr(tone(spurs=[(194, -52.0)], points=1), CYCLES, SAMPLES)
    assert found.sfdr_dbc == pytest.approx(52.0, abs=0.1)


@pytest.mark.parametrize(
    "record, cycles",
    [
        (tone(cycles=97.3), CYCLES),
        (tone(cycles=97.002), CYCLES),
        (tone(), 96),
        (tone()[:-POINTS // 2], CYCLES),
        (tone()[: SAMPLES - 1], CYCLES),
        (np.where(np.arange(SAMPLES * POINTS) == 777, np.nan, tone()), CYCLES),
        (np.where(np.arange(SAMPLES * POINTS) == 5, np.inf, tone()), CYCLES),
        (np.zeros(SAMPLES * POINTS), CYCLES),
        (tone().reshape(SAMPLES, POINTS), CYCLES),
        (["a"] * SAMPLES, CYCLES),
    ],
    ids=["non_coherent", "slightly_non_coherent", "wrong_bin", "wrong_length", "short", "nan", "inf",
         "silent", "two_dimensional", "not_numeric"],
)
def test_garbled_record_fails(record, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr(record, cycles, SAMPLES)


@pytest.mark.parametrize("cycles", [0, 512, 600])
def test_tone_outside_the_band_fails(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr(tone(), cycles, SAMPLES)
