"""Write doc/tone_record.rst from the transistor tone runs and the model runs under build/tone."""

import argparse
import datetime
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import static  # noqa: E402

PERIOD = 5e-9
SAMPLES = 256
POINTS = 32
SEED = 1
LIMIT_DB = 3.0
HIGHEST_HARMONIC = 9
KEEP = ".. Everything below this line is kept when the record is rewritten."


class RecordError(RuntimeError):
    pass


@dataclass
class Tone:
    sfdr_dbc: float
    spur_bin: int


def run_folder(parent, bench, name):
    """The one run folder of `bench` under a signoff --out folder that holds `name`."""
    found = sorted(Path(parent).glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise RecordError(f"{parent}: expected one spec/{bench}/*/{name}, found {len(found)}")
    return found[0].parent


def read_record(path, samples=SAMPLES, points=POINTS):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if table.shape != (samples * points, 2):
        raise RecordError(f"{path}: {table.shape}, expected {samples * points} rows of time and current")
    return table[:, 1]


def folded(harmonic, cycles, samples):
    """Bin of a harmonic after folding about fs/2 and its images."""
    position = harmonic * cycles % samples
    return min(position, samples - position)


def harmonic_order(spur_bin, cycles, samples, highest=HIGHEST_HARMONIC):
    """The lowest harmonic of the tone that lands on spur_bin, or None below `highest`."""
    for order in range(2, highest + 1):
        if folded(order, cycles, samples) == spur_bin:
            return order
    return None


def spur_name(spur_bin, cycles, samples):
    order = harmonic_order(spur_bin, cycles, samples)
    if order is None:
        return f"bin {spur_bin}"
    return f"H{order} (bin {spur_bin})"


def compare(transistor, model, limit=LIMIT_DB):
    """Transistor minus model SFDR in dB, and whether the two differ by more than limit."""
    difference = transistor.sfdr_dbc - model.sfdr_dbc
    return difference, abs(difference) > limit


def spectrum_of(record, cycles, samples):
    from model import spectrum

    result = spectrum.sfdr(record, cycles, samples)
    return Tone(result.sfdr_dbc, int(result.spur_bin))


def model_record(parameters_path, cycles, samples, points=POINTS):
    from model import dynamic

    parameters = dynamic.Parameters.load(parameters_path)
    return dynamic.waveform(parameters, static.tone_codes(cycles, samples), points=points, seed=SEED)


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git describe: {result.stderr.strip()}")
    return result.stdout.strip()


def printed_tone(folder):
    """The SFDR and spur bin that the tone bench printed in its run folder."""
    figures = {}
    for line in (Path(folder) / "command.log").read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("sfdr_dbc", "spur_bin"):
            figures[name.strip()] = float(value)
    if len(figures) != 2:
        raise RecordError(f"{folder}: the bench printed {sorted(figures)}, not sfdr_dbc and spur_bin")
    return Tone(figures["sfdr_dbc"], int(figures["spur_bin"]))


def table(rows):
    header = ("Corner", "Tone (MHz)", "Transistor SFDR (dBc)", "Transistor spur",
              "Model SFDR (dBc)", "Model spur", "Difference (dB)", f"Over {LIMIT_DB:g} dB")
    body = []
    for corner, cycles, transistor, model in rows:
        tone = (corner, f"{cycles / SAMPLES / PERIOD / 1e6:.2f}", f"{transistor.sfdr_dbc:.1f}",
                spur_name(transistor.spur_bin, cycles, SAMPLES))
        if model is None:
            body.append(tone)
            continue
        difference, flagged = compare(transistor, model)
        body.append(tone + (
            f"{model.sfdr_dbc:.1f}",
            spur_name(model.spur_bin, cycles, SAMPLES),
            f"{difference:+.1f}",
            "yes" if flagged else "no",
        ))
    if any(model is None for *_, model in rows):
        header = header[:4]
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def fill(text):
    return textwrap.fill(text, width=96, break_on_hyphens=False)


def document(rows, corners, cycles_list, stamp, kept):
    runs = [f"   signoff sim signoff/gasket_steer.toml tone --corner {corner} --at cycles={cycles}"
            for corner in corners for cycles in cycles_list]
    with_model = all(model is not None for *_, model in rows)
    if with_model:
        runs += [f"   signoff sim signoff/gasket_steer.toml model --corner {corner} --samples 0" for corner in corners]
    source = ("``make tone-record``" if with_model else
              "``doc/tone_record.py --transistor-only``, before the model had its dynamic part,")
    compared = (" and through the model at the same corner without mismatch. Both outputs are"
                if with_model else ". Its output is")
    lines = [
        "Tone record",
        "===========",
        "",
        fill(f"A coherent full-scale sine of {SAMPLES} samples at 200 MS/s, with the codes of the static "
             "model's tone_codes, runs through the whole DAC on transistors (the extracted array with the "
             f"schematic register, decoder and bias){compared} the differential current Ip - In over "
             f"exactly {SAMPLES} periods at {POINTS} points a period. SFDR is the fundamental over the "
             f"largest other bin from bin 1 to bin {SAMPLES // 2} (fs/2)."
             + (f" The last column says whether the two differ by more than {LIMIT_DB:g} dB." if with_model else "")),
        "",
        fill(f"The record was written by {source} on {stamp[0]} at commit {stamp[1]}, from these runs:"),
        "",
        ".. code-block:: sh",
        "",
        *runs,
        "",
        *table(rows),
        "",
        "A spur is named by the lowest harmonic, up to the ninth, that folds onto its bin.",
        "",
        KEEP,
        "",
    ]
    return "\n".join(lines) + "\n" + kept


def kept_text(path):
    if not path.exists():
        return ""
    text = path.read_text()
    if KEEP not in text:
        raise RecordError(f"{path} lacks the line that marks its kept part")
    return text.split(KEEP, 1)[1].lstrip("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--cycles", nargs="+", type=int, required=True)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/tone")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--transistor-only", action="store_true",
                        help="the transistor figures as the bench printed them, with no model runs")
    options = parser.parse_args(argv)

    rows = []
    for corner in options.corners:
        for cycles in options.cycles:
            folder = run_folder(options.runs / corner / str(cycles), "tone", "tone_record.txt")
            if options.transistor_only:
                rows.append((corner, cycles, printed_tone(folder), None))
                continue
            parameters = run_folder(options.runs / corner / "model", "model", "model_parameters.json")
            transistor = spectrum_of(read_record(folder / "tone_record.txt"), cycles, SAMPLES)
            model = spectrum_of(model_record(parameters / "model_parameters.json", cycles, SAMPLES), cycles, SAMPLES)
            rows.append((corner, cycles, transistor, model))

    stamp = (datetime.date.today().isoformat(), commit())
    options.out.write_text(document(rows, options.corners, options.cycles, stamp, kept_text(options.out)))
    for corner, cycles, transistor, model in rows:
        line = f"{corner} {cycles} cycles: transistor {transistor.sfdr_dbc:.1f} dBc at bin {transistor.spur_bin}"
        if model is not None:
            line += f", model {model.sfdr_dbc:.1f} dBc at bin {model.spur_bin}, {compare(transistor, model)[0]:+.1f} dB"
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ImportError, ValueError) as error:
        print(f"tone record: {error}", file=sys.stderr)
        sys.exit(1)
