"""Tone bench: a coherent full-scale sine through the whole DAC, its output record and SFDR."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from agreement_bench import data_sources  # noqa: E402
from dac_bench import BenchError, command, environment, run, whole  # noqa: E402
from model import spectrum, static  # noqa: E402

PERIOD = 5e-9
POINTS = 32
LEAD = 8
SAMPLES = 256
MAX_STEP = "20p"

RAW = "tone_raw.txt"
RECORD = "tone_record.txt"


def sequence(codes, lead=LEAD):
    """Codes applied period by period: 255 to match the operating point, the tone's tail, the
    whole tone, and its first code again so that the last period's data edge matches the first.
    """
    codes = np.asarray(codes, dtype=int)
    tail = codes[len(codes) - (lead - 1):] if lead > 1 else codes[:0]
    return np.concatenate(([static.CODES - 1], tail, codes, codes[:1]))


def deck(header, netlist, codes, lead=LEAD):
    applied = sequence(codes, lead)
    stop = (lead + len(codes)) * PERIOD
    text = [
        "* Gasket-Steer whole DAC, coherent full-scale tone at 200 MS/s",
        f".include {header}",
        f".include {netlist}",
        "vsupply avdd 0 {vdd}",
        "iref avdd iref 40u",
        "",
        "* first code 255",
        ".param first_high=1",
        ".include $ROOT/benches/dac_fixture.spice",
        ".include $ROOT/benches/first_code.spice",
        "",
        "* clock, rising 50% point at 0.2 ns past each 5 ns boundary",
        "vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p 2.4n 5n)",
        "",
        "* codes: " + " ".join(str(code) for code in applied),
    ]
    text += data_sources(applied)
    text += [
        "",
        ".control",
        "save v(outp) v(outn)",
        f"tran {PERIOD / POINTS:.6e} {stop:.6e} 0 {MAX_STEP}",
        "let idiff = (v(outn) - v(outp)) / 50",
        f"wrdata {RAW} idiff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def resample(time, current, start, periods, points=POINTS):
    """The output at `points` instants a period over exactly `periods` periods from `start`."""
    at = start + np.arange(periods * points) * (PERIOD / points)
    if time[0] > at[0] or time[-1] < at[-1]:
        raise BenchError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, short of the record")
    return at, np.interp(at, time, current)


def read_raw(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected two finite columns, got {table.shape}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return table[:, 0], table[:, 1]


def main():
    cycles, samples = whole("cycles"), whole("samples", SAMPLES)
    try:
        codes = static.tone_codes(cycles, samples)
    except static.ModelError as error:
        raise BenchError(str(error)) from None
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), codes)
    run(folder, text, ROOT, name="tone.sp")

    time, current = read_raw(folder / RAW)
    at, record = resample(time, current, LEAD * PERIOD, samples)
    np.savetxt(folder / RECORD, np.column_stack((at, record)), fmt="%.9e",
               header=f"time current, {cycles} cycles in {samples} samples, {POINTS} points a period")

    try:
        found = spectrum.sfdr(record, cycles, samples)
    except spectrum.SpectrumError as error:
        raise BenchError(f"record: {error}") from None
    print(f"tone_mhz = {cycles / samples / PERIOD / 1e6:.4f}")
    print(f"sfdr_dbc = {found.sfdr_dbc:.3f}")
    print(f"spur_bin = {found.spur_bin}")
    return 0


if __name__ == "__main__":
    command("tone", main)
