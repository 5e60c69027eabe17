import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac_bench  # noqa: E402

FLAT = (ROOT / "tests/cases/unit_array_flat.spice").read_text()
SCHEMATIC = (ROOT / "cells/unit_array.spice").read_text()
TEMPLATE = (ROOT / "benches/dac.sp").read_text()


def test_flat_array_gives_first_cascode_of_each_segment():
    probes = dac_bench.cascodes(dac_bench.subcircuit(FLAT, "unit_array"))
    assert probes[0] == ("x440", "xu0_0_cs")
    assert probes[5] == ("x158", "net_42_6_55_6")
    # two cascodes on x10: the first in netlist order is kept
    assert probes[10] == ("x7", "net_60_6_95_5")
    assert probes[11] == ("x16", "net_36_6_21_5")


def test_schematic_array_keeps_its_names():
    assert dac_bench.cascodes(dac_bench.subcircuit(SCHEMATIC, "unit_array")) is None
    text = dac_bench.deck(TEMPLATE, None, "/h.spice", "/n.spice")
    assert "xdut.xarray.xu9_0.cs" in text


def test_deck_probes_the_extracted_names():
    probes = dac_bench.cascodes(dac_bench.subcircuit(FLAT, "unit_array"))
    text = dac_bench.deck(TEMPLATE, probes, "/h.spice", "/n.spice")
    assert text.splitlines()[0] == TEMPLATE.splitlines()[0]
    assert text.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "xu9_0" not in text and "xu10_0" not in text
    assert "@m.xdut.xarray.x21.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "v(xdut.xarray.net_18_6_89_8)" in text
    assert "v(xdut.xarray.xu0_0_cs)" in text


def test_missing_segment_fails():
    lines = [line for line in FLAT.splitlines() if not line.startswith("X13 ")]
    with pytest.raises(dac_bench.BenchError, match=r"\[8\]"):
        dac_bench.cascodes(dac_bench.subcircuit("\n".join(lines), "unit_array"))


def test_missing_subcircuit_fails():
    with pytest.raises(dac_bench.BenchError):
        dac_bench.subcircuit(FLAT.replace(".subckt unit_array", ".subckt other"), "unit_array")
