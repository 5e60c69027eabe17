"""layout/implant_enclosure.py on small layouts drawn here and on the drawn unit array.

klayout.db is not in build/venv, so each layout is drawn and checked by the interpreter that
`make gds` uses: $PYTHON_EXE, or python3 where it is not set.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "implant_enclosure.py"

# Draws one tap (65/44) from (0, 0) to (2, 0.41) and one diffusion (65/20) from (0, 2) to
# (2, 3), with psdm (94/20) and nsdm (93/44) boxes given in um on the command line.
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
box((65, 44), 0, 0, 2, 0.41)
box((65, 20), 0, 2, 2, 3)
psdm, nsdm = (None if arg == "-" else [float(v) for v in arg.split(",")] for arg in sys.argv[2:4])
if psdm:
    box((94, 20), *psdm)
if nsdm:
    box((93, 44), *nsdm)
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def layout_python():
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python:
        pytest.fail("neither PYTHON_EXE nor python3 is there to run klayout.db")
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode:
        pytest.fail("%s has no klayout.db: %s" % (python, found.stderr.strip()))
    return python


def check(python, tmp_path, psdm, nsdm):
    gds = tmp_path / "case.gds"
    subprocess.run([python, "-c", DRAW, str(gds), psdm, nsdm], check=True)
    return subprocess.run([python, str(CHECK), str(gds)], capture_output=True, text=True)


def count(result):
    first = result.stdout.splitlines()[0]
    return int(first.split(": ")[1].split()[0])


def test_enclosed_by_exactly_the_rule_passes(layout_python, tmp_path):
    result = check(layout_python, tmp_path, "-0.125,-0.125,2.125,0.535", "-0.125,1.875,2.125,3.125")
    assert result.returncode == 0, result.stdout + result.stderr
    assert count(result) == 0


# psdm flush with the tap's left end; nsdm 0.120 um below the diffusion, one grid step short;
# nsdm nowhere near the diffusion
SHORT = [
    ("0,-0.125,2.125,0.535", "-0.125,1.875,2.125,3.125", "at (0.000, 0.000) to (0.125, 0.410)"),
    ("-0.125,-0.125,2.125,0.535", "-0.125,1.88,2.125,3.125", "at (0.000, 2.000) to (2.000, 2.005)"),
    ("-0.125,-0.125,2.125,0.535", "5,5,6,6", "at (0.000, 2.000) to (2.000, 3.000)"),
]


@pytest.mark.parametrize("psdm, nsdm, place", SHORT)
def test_short_enclosure_is_counted_with_its_place(layout_python, tmp_path, psdm, nsdm, place):
    result = check(layout_python, tmp_path, psdm, nsdm)
    assert result.returncode == 1
    assert count(result) == 1
    assert place in result.stdout


def test_missing_implant_layer_fails(layout_python, tmp_path):
    result = check(layout_python, tmp_path, "-0.125,-0.125,2.125,0.535", "-")
    assert result.returncode != 0
    assert "no nsdm layer" in result.stderr


def test_drawn_unit_array_has_every_implant_enclosure(layout_python, tmp_path):
    gds = tmp_path / "unit_array.gds"
    subprocess.run([layout_python, str(ROOT / "layout" / "unit_array.py"), str(gds)], check=True,
                   capture_output=True)
    result = subprocess.run([layout_python, str(CHECK), str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert count(result) == 0
