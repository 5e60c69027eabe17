import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from model import rotator  # noqa: E402

RTL = ROOT / "rtl" / "msb_rotator.sv"
BENCH = ROOT / "benches" / "logic_bench.py"
FAULT = ROOT / "tests" / "faults" / "rotator_short_lfsr.patch"


def run_bench(*arguments, path=None):
    environ = dict(os.environ)
    environ.pop("SIGNOFF_DIR", None)
    if path is not None:
        environ["PATH"] = path
    return subprocess.run(
        [sys.executable, str(BENCH), *arguments], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300
    )


def printed(result):
    return logic_bench.figures(result.stdout, logic_bench.LOGIC_FIGURES + logic_bench.RESET_FIGURES)


def fake_tool(folder, name, lines):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    path.chmod(0o755)
    return folder


# numpy model

def test_lfsr_has_the_full_period():
    states = rotator.lfsr_states(rotator.PERIOD + 1)
    assert states[0] == rotator.SEED
    assert rotator.period(states) == 32767
    assert np.unique(states[:-1]).size == 32767
    assert np.all(states > 0)


def test_every_value_turns_on_that_many_segments():
    for v in range(4):
        for p in range(3):
            m = rotator.segments_on(v, p)
            assert m.sum() == v
            assert all(m[(p + k) % 3] == 1 for k in range(v))

    v, p = np.meshgrid(np.arange(4), np.arange(3))
    assert np.array_equal(rotator.segments_on(v, p).sum(axis=-1), v)
    # p = 0 is the plain thermometer decode
    assert rotator.segments_on(np.arange(4), 0).tolist() == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]


def test_pointer_steps_by_one_plus_b():
    bits = rotator.lfsr_bits(1000)
    p = rotator.pointers(True, 1000)
    assert p[0] == 0
    assert np.array_equal((p[1:] - p[:-1]) % 3, 1 + bits[:-1])
    assert not rotator.pointers(False, 1000).any()

    enable = np.ones(10, dtype=int)
    enable[4] = 0
    assert rotator.pointers(enable)[5] == 0


@pytest.mark.parametrize(
    "call",
    [
        lambda: rotator.segments_on(4, 0),
        lambda: rotator.segments_on(-1, 0),
        lambda: rotator.segments_on(1, 3),
        lambda: rotator.segments_on(1.5, 0),
        lambda: rotator.pointers(2, 10),
        lambda: rotator.pointers([1, 0], 3),
        lambda: rotator.lfsr_states(-1),
        lambda: rotator.lfsr_states(10, seed=0),
    ],
)
def test_bad_input_raises(call):
    with pytest.raises(rotator.RotatorError):
        call()
    assert issubclass(rotator.RotatorError, ValueError)


# Icarus testbenches

@pytest.fixture(scope="module")
def logic_output(tmp_path_factory):
    return logic_bench.simulate(RTL, logic_bench.LOGIC_TESTBENCH, tmp_path_factory.mktemp("logic"))


def test_testbench_trace_matches_the_model(logic_output):
    rows = logic_bench.trace(logic_output)
    cycles, pointer, m, v = (np.array(column) for column in zip(*rows))
    assert len(rows) >= 200
    assert np.array_equal(cycles, np.arange(len(rows)))
    assert np.array_equal(pointer, rotator.pointers(True, len(rows)))
    # the trace prints m2 m1 m0, the model orders m0 m1 m2
    assert np.array_equal(m[:, ::-1], rotator.segments_on(v, pointer))
    assert len(set(v.tolist())) == 4


def test_testbench_figures(logic_output):
    figures = logic_bench.figures(logic_output, logic_bench.LOGIC_FIGURES + ("pointer_fraction_bound",))
    assert figures["logic_failures"] == 0
    assert figures["lfsr_period"] == 32767
    bound = figures["pointer_fraction_bound"]
    assert 1 / 3 - bound < figures["pointer_fraction_min"] <= figures["pointer_fraction_max"] < 1 / 3 + bound


def test_bench_passes_the_rtl():
    result = run_bench()
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["logic_failures"] == 0
    assert figures["lfsr_period"] == 32767
    assert figures["reset_unknown"] == 0


def test_bench_catches_the_short_lfsr(tmp_path):
    assert FAULT.read_text().startswith("# Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (tmp_path / "rtl" / "msb_rotator.sv").read_text() != RTL.read_text()

    result = run_bench("--rtl", str(tmp_path / "rtl" / "msb_rotator.sv"))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["logic_failures"] > 0
    assert figures["lfsr_period"] != 32767


# bench failures

def test_garbled_figure_fails_the_bench(tmp_path):
    lines = ["logic_failures = 0x", "lfsr_period = 32767", "$finish called"]
    fake = fake_tool(tmp_path / "bin", "vvp", lines)
    result = run_bench(path=f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "unparseable figure line" in result.stderr


def test_missing_figure_fails_the_bench(tmp_path):
    fake = fake_tool(tmp_path / "bin", "vvp", ["lfsr_period = 32767", "$finish called"])
    result = run_bench(path=f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "no figure line for logic_failures" in result.stderr


def test_run_without_finish_fails_the_bench(tmp_path):
    fake = fake_tool(tmp_path / "bin", "vvp", ["logic_failures = 0"])
    result = run_bench(path=f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert "did not reach $finish" in result.stderr


def test_missing_tool_fails_the_bench(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(path=str(empty))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


def test_missing_rtl_fails_the_bench(tmp_path):
    result = run_bench("--rtl", str(tmp_path / "none.sv"))
    assert result.returncode != 0
    assert "does not exist" in result.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        ("logic_failures = 0\nlfsr_period = 32767.5\npointer_fraction_min = 0.3\npointer_fraction_max = 0.3",
         "not a whole number"),
        ("logic_failures = 0\nlogic_failures = 0\n", "printed twice"),
        ("logic_failures = nan\n", "non-finite"),
    ],
)
def test_figure_parser_rejects(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.figures(text, logic_bench.LOGIC_FIGURES)


def test_trace_parser_rejects_a_garbled_line():
    with pytest.raises(logic_bench.BenchError, match="unparseable trace line"):
        logic_bench.trace("trace 0 0 111 3\ntrace 1 3 000 0\n")
