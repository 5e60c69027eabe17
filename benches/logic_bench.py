"""Logic bench: msb_rotator in Icarus against its own testbenches."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from dac_bench import BenchError, command  # noqa: E402

RTL = Path("rtl/msb_rotator.sv")
LOGIC_TESTBENCH = ROOT / "rtl" / "tb_msb_rotator.sv"
RESET_TESTBENCH = ROOT / "rtl" / "tb_msb_rotator_reset.sv"

LOGIC_FIGURES = ("logic_failures", "lfsr_period", "pointer_fraction_min", "pointer_fraction_max")
RESET_FIGURES = ("reset_unknown",)
COUNTS = ("logic_failures", "lfsr_period", "reset_unknown")

FIGURE = re.compile(r"^(\w+) = (.*)$")
TRACE = re.compile(r"^trace (\d+) ([0-2]) ([01]{3}) ([0-3])$")
FINISH = "$finish called"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def execute(arguments, label):
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{label} exited with {result.returncode}: {result.stderr.strip()}")
    return result


def simulate(rtl, testbench, folder):
    """Compile one testbench with the RTL into folder and return what vvp printed."""
    rtl, testbench = Path(rtl), Path(testbench)
    for path in (rtl, testbench):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    binary = Path(folder) / f"{testbench.stem}.vvp"
    execute([iverilog, "-g2012", "-o", str(binary), str(rtl), str(testbench)], f"iverilog on {testbench.name}")
    output = execute([vvp, "-n", str(binary)], f"vvp on {testbench.name}").stdout
    if FINISH not in output:
        raise BenchError(f"{testbench.name} did not reach $finish")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{testbench.name}: {line}", file=sys.stderr)
    return output


def figures(text, names):
    """The named figures from `name = number` lines, each present exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unparseable figure line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"non-finite figure line {line.strip()!r}")
        if name in COUNTS and not number.is_integer():
            raise BenchError(f"{name} = {value} is not a whole number")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = int(number) if name in COUNTS else number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def trace(text):
    """(cycle, p, m as m2 m1 m0, v) from every trace line, in the order printed."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("trace"):
            continue
        match = TRACE.match(line.strip())
        if not match:
            raise BenchError(f"unparseable trace line {line.strip()!r}")
        cycle, pointer, m, v = match.groups()
        rows.append((int(cycle), int(pointer), tuple(int(bit) for bit in m), int(v)))
    if not rows:
        raise BenchError("no trace lines")
    return rows


def bench(rtl, folder):
    logic = simulate(rtl, LOGIC_TESTBENCH, folder)
    reset = simulate(rtl, RESET_TESTBENCH, folder)
    return {**figures(logic, LOGIC_FIGURES), **figures(reset, RESET_FIGURES)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="msb_rotator source (default %(default)s)")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        results = bench(options.rtl, Path(folder))
    else:
        with tempfile.TemporaryDirectory() as temporary:
            results = bench(options.rtl, Path(temporary))

    for name, value in results.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    command("logic", main)
