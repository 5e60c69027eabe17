import re
import sys
from itertools import pairwise
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dac_bench  # noqa: E402
from model import rotator  # noqa: E402

FLAT = (ROOT / "tests/cases/unit_array_flat.spice").read_text()
SCHEMATIC = (ROOT / "cells/unit_array.spice").read_text()
TEMPLATE = (ROOT / "benches/dac.sp").read_text()
EIGHT = dac_bench.WIDTHS[8]
TEN = dac_bench.WIDTHS[10]


def rendered(width=EIGHT, codes=None, rand=None, record=False):
    if codes is None:
        codes, rand = (dac_bench.CODES8, None) if width is EIGHT else dac_bench.covering_sequence()
    return dac_bench.render(TEMPLATE, width, codes, rand, record)


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pwl_points(text, source):
    """Time and level pairs of one PWL source, times in ns."""
    line = next(line for line in joined(text) if line.startswith(f"{source} "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(words[::2], words[1::2])]


def levels(text, source, count):
    """The level of a PWL source at each rising clock edge, 0.2 ns past each 5 ns boundary."""
    points = pwl_points(text, source)
    result = []
    for cycle in range(count):
        time = 5 * cycle + 0.2
        level = [value for start, value in points if start <= time][-1]
        result.append(int(level == "{vdd}"))
    return result


def line_states(codes):
    """On state of the 15 lines of each code: t1, t2, t3 of groups 0 to 3, then the top lines."""
    codes = np.asarray(codes)
    states = []
    for group in range(4):
        value = (codes >> (2 * group)) & 3
        states += [value >= 1, value >= 2, value == 3]
    return np.array(states, dtype=int).T


# extracted array names

def test_flat_array_gives_first_cascode_of_each_segment():
    probes = dac_bench.cascodes(dac_bench.subcircuit(FLAT, "unit_array"))
    assert probes[0] == ("x440", "xu0_0_cs")
    assert probes[5] == ("x158", "net_42_6_55_6")
    # two cascodes on x10: the first in netlist order is kept
    assert probes[10] == ("x7", "net_60_6_95_5")
    assert probes[11] == ("x16", "net_36_6_21_5")


def test_schematic_array_keeps_its_names():
    assert dac_bench.cascodes(dac_bench.subcircuit(SCHEMATIC, "unit_array")) is None
    text = dac_bench.deck(rendered(), None, "/h.spice", "/n.spice")
    assert "xdut.xarray.xu9_0.cs" in text


def test_deck_probes_the_extracted_names():
    probes = dac_bench.cascodes(dac_bench.subcircuit(FLAT, "unit_array"))
    template = rendered()
    text = dac_bench.deck(template, probes, "/h.spice", "/n.spice")
    assert text.splitlines()[0] == template.splitlines()[0]
    assert text.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "xu9_0" not in text and "xu10_0" not in text
    assert "@m.xdut.xarray.x21.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "v(xdut.xarray.net_18_6_89_8)" in text
    assert "v(xdut.xarray.xu0_0_cs)" in text


def test_missing_segment_fails():
    lines = [line for line in FLAT.splitlines() if not line.startswith("X13 ")]
    with pytest.raises(dac_bench.BenchError, match=r"\[8\]"):
        dac_bench.cascodes(dac_bench.subcircuit("\n".join(lines), "unit_array"))


def test_ten_bit_array_needs_fifteen_segments():
    with pytest.raises(dac_bench.BenchError, match=r"\[12, 13, 14\]"):
        dac_bench.cascodes(dac_bench.subcircuit(FLAT, "unit_array"), TEN.segments)


def test_missing_subcircuit_fails():
    with pytest.raises(dac_bench.BenchError):
        dac_bench.subcircuit(FLAT.replace(".subckt unit_array", ".subckt other"), "unit_array")


# 8-bit deck

def test_eight_bit_stimulus_is_the_code_list():
    text = rendered()
    count = len(dac_bench.CODES8)
    applied = np.zeros(count, dtype=int)
    for bit in range(8):
        applied += np.array(levels(text, f"vd{bit}", count)) << bit
    assert applied.tolist() == dac_bench.CODES8
    # a change is centred on the falling clock edge, with a 100 ps edge
    assert pwl_points(text, "vd7")[:3] == [(0.0, "{vdd}"), (2.65, "{vdd}"), (2.75, "0")]


def test_eight_bit_deck_keeps_its_measures():
    text = rendered()
    assert not re.search(r"@\w+@", text)
    assert "tran 5n 310n 0 50p" in text
    assert "meas tran isupply avg i(vsupply) from=5n to=305n" in text
    assert "if lsb < 4e-6" in text and "let lsb = (full - zero) / 255" in text
    assert "foreach k 2 5 8 11\n" in text and "foreach k 0 1 3 4 6 7 9 10\n" in text
    assert "xdut.sel_p11 xdut.sel_n11" in text and "sel_p12" not in text
    assert "rotation" not in text and "vrst" not in text and "wrdata" not in text
    assert len(re.findall(r"^let m\d+ = ", text, re.MULTILINE)) == 12
    assert ".include $ROOT/benches/dac_fixture.spice" in text and "first_high=1" in text


def test_codes_must_start_and_end_on_the_endpoints():
    with pytest.raises(dac_bench.BenchError):
        rendered(codes=[0, 255, 0, 255])
    with pytest.raises(dac_bench.BenchError):
        rendered(codes=[255, 300, 0, 255])


# 10-bit deck

def test_ten_bit_deck_names_the_ten_bit_nets():
    codes, rand = dac_bench.covering_sequence()
    text = rendered(TEN)
    assert not re.search(r"@\w+@", text)
    assert f"tran 5n {len(codes) * 5}n 0 50p" in text
    assert "let lsb = (full - zero) / 1023" in text and "if lsb < 1e-6" in text
    assert ".include $ROOT/benches/dac10_fixture.spice" in text
    assert ".include $ROOT/benches/first_code10.spice" in text
    assert "foreach k 0 1 2 3 4 5 6 7 m0 m1 m2\n" in text
    assert "foreach k 0 1 3 4 6 7 9 10 12 13 14\n" in text
    assert "xdut.sel_p14 xdut.sel_n14" in text and "xdut.xdec.line14" in text
    assert len(re.findall(r"^let m\d+ = ", text, re.MULTILINE)) == 15 and "@m.xdut.xarray.xu14_0.xcas." in text
    assert 'echo "rotation_errors = $&rotation_errors"' in text


def test_ten_bit_stimulus_follows_the_codes_and_rand_en():
    codes, rand = dac_bench.covering_sequence()
    text = rendered(TEN)
    applied = np.zeros(len(codes), dtype=int)
    for bit in range(10):
        applied += np.array(levels(text, f"vd{bit}", len(codes))) << bit
    assert applied.tolist() == codes
    assert levels(text, "vrand", len(codes)) == rand
    # rst_n is low at the first rising edge and high from the second
    reset = pwl_points(text, "vrst")
    assert reset[0] == (0.0, "0") and reset[-1][1] == "{vdd}"
    assert 2.7 < reset[1][0] < reset[-1][0] < 5.2


def test_rotation_check_holds_the_model():
    codes, rand = dac_bench.covering_sequence()
    text = "\n".join(joined(rendered(TEN)))
    expected = rotator.segments_on(np.asarray(codes) >> 8, dac_bench.code_pointers(rand))
    for line in range(3):
        found = re.search(rf"^compose top{line} values (.*)$", text, re.MULTILINE)
        assert [int(word) for word in found.group(1).split()] == expected[:, line].tolist()


def test_code_pointers_follow_the_model():
    rand = [0, 0, 1, 1, 1, 0, 1, 1]
    pointers = dac_bench.code_pointers(rand)
    assert pointers[0] == 0
    assert pointers[1:].tolist() == rotator.pointers(np.array(rand[1:])).tolist()
    # a code applied with rand_en low sets the next code's pointer to 0
    assert pointers[6] == 0


# covering sequence

def test_covering_sequence_is_about_a_hundred_cycles():
    codes, rand = dac_bench.covering_sequence()
    assert len(codes) == len(rand)
    assert 60 <= len(codes) <= 110
    assert codes[0] == 1023 and codes[-2:] == [0, 1023]
    assert all(0 <= code <= 1023 for code in codes)
    # rand_en goes high and back low during the run
    assert rand[0] == 0 and 1 in rand and rand[-1] == 0
    assert sum(1 for old, new in pairwise(rand) if old != new) == 2


def test_covering_sequence_turns_every_line_both_ways():
    codes, rand = dac_bench.covering_sequence()
    states = np.hstack((line_states(codes), dac_bench.top_lines(codes, rand, TEN)))
    assert states.shape[1] == 15
    steps = np.diff(states, axis=0)
    for line in range(15):
        assert np.any(steps[:, line] == 1) and np.any(steps[:, line] == -1), line


def test_covering_sequence_makes_every_group_step():
    codes, _ = dac_bench.covering_sequence()
    every = {(old, new) for old in range(4) for new in range(4) if old != new}
    for group in range(5):
        values = [(code >> (2 * group)) & 3 for code in codes]
        # lower bit alone, upper bit alone and both, each way
        assert {(old, new) for old, new in pairwise(values) if old != new} == every, group


def test_each_top_change_meets_each_pointer():
    codes, rand = dac_bench.covering_sequence()
    values = np.asarray(codes) >> 8
    pointers = dac_bench.code_pointers(rand)
    high, fixed = set(), set()
    for index in range(1, len(codes)):
        old, new = int(values[index - 1]), int(values[index])
        if old == new:
            continue
        if rand[index]:
            high.add((old, new, int(pointers[index])))
        elif not rand[index - 1]:
            assert pointers[index] == 0
            fixed.add((old, new))
    assert high == {(old, new, pointer) for old in range(4) for new in range(4) for pointer in range(3)
                    if old != new}
    assert fixed == {(old, new) for old in range(4) for new in range(4) if old != new}


# every-code run

def test_every_code_parts_cover_each_code_once():
    parts = [dac_bench.every_code_part(1024, 8, part) for part in range(8)]
    assert [len(part) for part in parts] == [128] * 8
    assert sorted(code for part in parts for code in part) == list(range(1024))
    assert dac_bench.every_code_part(16, 1, 0) == list(range(16))
    with pytest.raises(dac_bench.BenchError):
        dac_bench.every_code_part(1024, 8, 8)


def test_every_code_deck_records_the_samples():
    codes, rand = dac_bench.every_code_sequence(range(16), 1, TEN)
    assert codes[0] == 1023 and codes[1:17] == list(range(16)) and codes[-2:] == [0, 1023]
    assert rand == [1] * len(codes)
    text = rendered(TEN, codes, rand, record=True)
    assert f"wrdata {dac_bench.RECORD} idiff" in text
    assert f"tran 5n {len(codes) * 5}n 0 50p" in text


def test_table_maps_samples_to_codes(tmp_path):
    codes, rand = dac_bench.every_code_sequence([5, 6], 1, TEN)
    samples = np.arange(len(codes) + 1) * 1e-6
    times = np.arange(len(codes) + 1) * 5e-9
    np.savetxt(tmp_path / dac_bench.RECORD, np.column_stack((times, samples)))
    dac_bench.write_table(tmp_path, codes, rand, TEN)
    rows = (tmp_path / dac_bench.TABLE).read_text().splitlines()
    assert rows[0] == "cycle,code,rand_en,pointer,idiff_a"
    # code j is read one period after it is loaded
    assert rows[2].split(",")[:2] == ["1", "5"] and float(rows[2].split(",")[4]) == pytest.approx(2e-6)


def test_table_refuses_a_short_record(tmp_path):
    codes, rand = dac_bench.every_code_sequence([5, 6], 0, TEN)
    np.savetxt(tmp_path / dac_bench.RECORD, np.column_stack((np.arange(3) * 5e-9, np.zeros(3))))
    with pytest.raises(dac_bench.BenchError):
        dac_bench.write_table(tmp_path, codes, rand, TEN)
