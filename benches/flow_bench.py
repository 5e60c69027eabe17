"""Flow bench: msb_rotator through the stock OpenROAD flow, its slack, violations and SPICE."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

from dac_bench import BenchError, command  # noqa: E402
from logic_bench import figures  # noqa: E402
import spice_netlist  # noqa: E402

SCRIPT = Path("flow/run.sh")
PORTS = "clk,rst_n,rand_en,d9,d8,m2,m1,m0"

SLACKS = tuple(f"flow_{kind}_slack_{corner}_ns" for corner in ("slow", "fast") for kind in ("setup", "hold"))
COUNTS = ("flow_drc_violations", "flow_cells")


def run_flow(folder):
    if not SCRIPT.is_file():
        raise BenchError(f"{SCRIPT} does not exist")
    result = subprocess.run(["sh", str(SCRIPT), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"flow/run.sh exited with {result.returncode}")

    report = folder / "figures.txt"
    if not report.is_file():
        raise BenchError(f"the flow wrote no {report}")
    return figures(report.read_text(), SLACKS + COUNTS)


def convert(folder):
    try:
        return spice_netlist.write(folder / "msb_rotator_pwr.v", folder / "msb_rotator.spice", PORTS.split(","),
                                   os.environ.get("PDK_ROOT", ""), folder / "msb_rotator.spef")
    except spice_netlist.NetlistError as error:
        raise BenchError(f"conversion: {error}") from None


def bench(folder):
    results = run_flow(folder)
    for name in COUNTS:
        if not float(results[name]).is_integer():
            raise BenchError(f"{name} = {results[name]} is not a whole number")
        results[name] = int(results[name])
    results["flow_spice_instances"] = convert(folder)
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        results = bench(Path(folder) / "flow")
    else:
        with tempfile.TemporaryDirectory() as temporary:
            results = bench(Path(temporary))

    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    command("flow", main)
