import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import tone_bench  # noqa: E402
import tone_record  # noqa: E402
from model import static  # noqa: E402


def test_harmonics_fold_about_half_the_rate():
    # 115 cycles in 256: H2 lands on 230, which folds to 26, and H3 on 345 - 256 = 89
    assert tone_record.harmonic_order(26, 115, 256) == 2
    assert tone_record.harmonic_order(89, 115, 256) == 3
    assert tone_record.harmonic_order(75, 25, 256) == 3
    assert tone_record.spur_name(75, 25, 256) == "H3 (bin 75)"
    assert tone_record.spur_name(1, 25, 256) == "bin 1"


def test_difference_beyond_three_db_is_marked():
    transistor = tone_record.Tone(58.0, 75)
    assert tone_record.compare(transistor, tone_record.Tone(62.5, 75)) == pytest.approx((-4.5, True))
    assert tone_record.compare(transistor, tone_record.Tone(56.0, 50))[1] is False
    lines = tone_record.table([("tt_1v80_27C", 25, transistor, tone_record.Tone(62.5, 50))])
    assert "H2 (bin 50)" in lines[3] and "-4.5" in lines[3] and "19.53" in lines[3]
    assert lines[3].split()[-1] == "yes"


def test_sequence_matches_the_operating_point_and_wraps():
    codes = static.tone_codes(25, 256)
    applied = tone_bench.sequence(codes, lead=8)
    assert applied[0] == 255
    assert list(applied[1:8]) == list(codes[-7:])
    assert list(applied[8:264]) == list(codes) and applied[-1] == codes[0]


def test_bench_refuses_a_short_run():
    with pytest.raises(tone_bench.BenchError):
        tone_bench.resample(np.linspace(0, 1e-6, 100), np.zeros(100), 40e-9, 256)
