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


@dataclass(frozen=True)
class Run:
    """A tone run at a corner, perhaps at another temperature, and its mismatch samples if any."""

    corner: str
    cycles: int
    temp: float = None
    samples: int = 0

    @classmethod
    def parse(cls, text, cycles, samples):
        """CORNER, or CORNER_temp_T for the corner run at T degrees."""
        corner, marker, temp = text.partition("_temp_")
        if not corner or marker and not temp:
            raise RecordError(f"{text!r} is not CORNER or CORNER_temp_T")
        try:
            return cls(corner, cycles, float(temp) if marker else None, samples)
        except ValueError:
            raise RecordError(f"{text!r}: the temperature is not a number") from None

    @property
    def name(self):
        return self.corner if self.temp is None else f"{self.corner}_temp_{self.temp:g}"

    @property
    def tone_mhz(self):
        return self.cycles / SAMPLES / PERIOD / 1e6

    def folder_names(self):
        """signoff's names of the run folders. Each is the text of its point, with every --at value
        written as a float and the seed (1 to N) of each sample, and a space or = turned into _.
        """
        name = f"{self.corner}_cycles_{float(self.cycles)}"
        if self.temp is not None:
            name += f"_temp_{float(self.temp)}"
        if not self.samples:
            return [name]
        return [f"{name}_sample_{seed}" for seed in range(1, self.samples + 1)]

    def model_names(self):
        """signoff's names of the model bench's run folders at the same point and samples."""
        name = self.corner if self.temp is None else f"{self.corner}_temp_{float(self.temp)}"
        if not self.samples:
            return [name]
        return [f"{name}_sample_{seed}" for seed in range(1, self.samples + 1)]

    def model_out(self, runs):
        """The --out folder that make gives the model run at this run's point."""
        if self.samples:
            return Path(runs) / "mismatch" / self.name / "model"
        return Path(runs) / self.corner / "model"

    def model_command(self):
        words = ["signoff sim signoff/gasket_steer.toml model", f"--corner {self.corner}"]
        if self.temp is not None:
            words.append(f"--at temp={self.temp:g}")
        words.append(f"--samples {self.samples} -j {self.samples}" if self.samples else "--samples 0")
        return " ".join(words)

    def out(self, runs):
        """The --out folder that make gives this run under runs."""
        if self.samples:
            return Path(runs) / "mismatch" / self.name / str(self.cycles)
        return Path(runs) / self.corner / str(self.cycles)

    def command(self):
        words = ["signoff sim signoff/gasket_steer.toml tone", f"--corner {self.corner}"]
        if self.temp is not None:
            words.append(f"--at temp={self.temp:g}")
        words.append(f"--at cycles={self.cycles}")
        if self.samples:
            words.append(f"--samples {self.samples} -j {self.samples}")
        return " ".join(words)


def run_folders(parent, bench, names, output):
    """The run folders `names` of `bench` under a signoff --out folder, each holding `output`.

    Any other run folder there that holds `output` is an error as well, so that a stale or doubled
    run is never read in place of the one asked for.
    """
    found = sorted(path.parent.name for path in Path(parent).glob(f"spec/{bench}/*/{output}"))
    missing = sorted(set(names) - set(found))
    extra = sorted(set(found) - set(names))
    if missing or extra:
        raise RecordError(f"{parent}: expected spec/{bench}/ to hold {output} in {', '.join(names)}; "
                          f"missing {missing or 'none'}, extra {extra or 'none'}")
    return [Path(parent) / "spec" / bench / name for name in names]


def tone_folders(runs, run):
    return run_folders(run.out(runs), "tone", run.folder_names(), "tone_record.txt")


def model_folders(runs, run):
    """The model runs at the run's point, one for each of its samples, in seed order."""
    return run_folders(run.model_out(runs), "model", run.model_names(), "model_parameters.json")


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


HARMONICS = (2, 3, 5, 7)


def harmonics(record, cycles, samples):
    """Level in dBc of each harmonic of HARMONICS at its folded bin, from the extractor's amplitudes."""
    from model import spectrum

    band = spectrum.amplitudes(record, samples)
    with np.errstate(divide="ignore"):
        return {order: float(20 * np.log10(band[folded(order, cycles, samples)] / band[cycles])) for order in HARMONICS}


def level_text(level):
    """A harmonic's level, or 'none' for one that is not there at all (an even harmonic of
    symmetric codes)."""
    return "none" if level < -200 else f"{level:.1f}"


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


def grid(header, body):
    """An RST simple table."""
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def beside(transistor, model, cycles):
    """The model's columns beside a transistor tone, or none where the model did not run."""
    if model is None:
        return ()
    difference, flagged = compare(transistor, model)
    return (f"{model.sfdr_dbc:.1f}", spur_name(model.spur_bin, cycles, SAMPLES), f"{difference:+.1f}",
            "yes" if flagged else "no")


MODEL_HEADER = ("Model SFDR (dBc)", "Model spur", "Difference (dB)", f"Over {LIMIT_DB:g} dB")


def table(rows):
    """The runs without mismatch, beside the model where it ran."""
    header = ("Corner", "Tone (MHz)", "Transistor SFDR (dBc)", "Transistor spur")
    body = [(run.corner, f"{run.tone_mhz:.2f}", f"{transistor.sfdr_dbc:.1f}",
             spur_name(transistor.spur_bin, run.cycles, SAMPLES)) + beside(transistor, model, run.cycles)
            for run, transistor, model in rows]
    if all(model is not None for *_, model in rows):
        header += MODEL_HEADER
    else:
        body = [row[:len(header)] for row in body]
    return grid(header, body)


def sample_table(rows):
    """Every mismatch sample, by run and seed, beside the model's sample of the same seed where it ran."""
    header = ("Corner", "Temperature", "Sample", "Tone (MHz)", "Transistor SFDR (dBc)", "Transistor spur")
    body = [(run.corner, "corner's" if run.temp is None else f"{run.temp:g} C", str(seed), f"{run.tone_mhz:.2f}",
             f"{transistor.sfdr_dbc:.1f}", spur_name(transistor.spur_bin, run.cycles, SAMPLES))
            + beside(transistor, model, run.cycles)
            for run, seed, transistor, model in rows]
    if all(model is not None for *_, model in rows):
        header += MODEL_HEADER
    else:
        body = [row[:len(header)] for row in body]
    return grid(header, body)


def held_codes(cycles, samples, points=POINTS):
    """The tone's codes on an ideal DAC, each held for a whole period."""
    return np.repeat(static.tone_codes(cycles, samples).astype(float), points)


def harmonic_table(rows):
    """The harmonics of each run without mismatch: transistor, model and the ideal held codes."""
    header = ("Corner", "Tone (MHz)") + tuple(f"H{order} T / M / codes" for order in HARMONICS)
    body = []
    for run, transistor, model in rows:
        codes = harmonics(held_codes(run.cycles, SAMPLES), run.cycles, SAMPLES)
        body.append((run.corner, f"{run.tone_mhz:.2f}") + tuple(
            " / ".join(level_text(levels[order]) for levels in (transistor, model, codes)) for order in HARMONICS))
    return grid(header, body)


def fill(text):
    return textwrap.fill(text, width=96, break_on_hyphens=False)


def document(rows, sample_rows, runs, stamp, kept, harmonic_rows=()):
    with_model = all(model is not None for *_, model in rows + sample_rows)
    commands = [f"   {run.command()}" for run in runs]
    if with_model:
        commands += list(dict.fromkeys(f"   {run.model_command()}" for run in runs))
    source = "``make tone-record``" if with_model else "``make tone-transistors``, with no model runs,"
    lines = [
        "Tone record",
        "===========",
        "",
        fill(f"A coherent full-scale sine of {SAMPLES} samples at 200 MS/s, with the codes of the static "
             "model's tone_codes, runs through the whole DAC on transistors (the extracted array with the "
             "schematic register, decoder and bias). Its output is the differential current Ip - In over "
             f"exactly {SAMPLES} periods at {POINTS} points a period. SFDR is the fundamental over the "
             f"largest other bin from bin 1 to bin {SAMPLES // 2} (fs/2)."
             + (" Every run also goes through the model at the same corner and sample, and the last "
                f"column of each table says whether the two differ by more than {LIMIT_DB:g} dB."
                if with_model else "")),
        "",
        fill(f"The record was written by {source} on {stamp[0]} at commit {stamp[1]}, from these runs:"),
        "",
        ".. code-block:: sh",
        "",
        *commands,
        "",
        *table(rows),
        "",
    ]
    if harmonic_rows:
        lines += [
            fill("The harmonics of the same runs without mismatch, in dBc at their folded bins: "
                 "transistor (T), model (M), and the tone's codes on an ideal DAC, each held for a whole "
                 "period (codes). A harmonic near its codes figure is mostly the 8-bit codes' own spur."),
            "",
            *harmonic_table(harmonic_rows),
            "",
        ]
    if sample_rows:
        seeds = sorted({seed for _, seed, *_ in sample_rows})
        numbers = " and ".join(map(str, seeds)) if len(seeds) == 2 else f"{seeds[0]} to {seeds[-1]}"
        lines += [
            fill(f"Every sample of a mismatch run is listed under its signoff sample number ({numbers}), "
                 "each drawn from a fixed seed. A run at a temperature of its own keeps the corner's "
                 "process and supply."
                 + (" A model sample is the model bench's run of the same seed, and only part of it holds "
                    "the tone sample's draw. ngspice draws device by device in netlist order. The model's "
                    "line delays and step shapes come from its steps deck, which includes the same netlist "
                    "and fixture as the tone deck, in the same order, so they come from the tone sample's "
                    "own draw. Its segment currents, output admittance and noise come from the deck of the "
                    "DC states, which holds the decoder, array and bias alone, so that part is another "
                    "draw of the same spread, and a model sample is not the tone sample's static error."
                    if with_model else " The model did not run at these samples.")),
            "",
            *sample_table(sample_rows),
            "",
        ]
    lines += [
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


def transistor_tone(folder, run, transistor_only):
    if transistor_only:
        return printed_tone(folder)
    return spectrum_of(read_record(folder / "tone_record.txt"), run.cycles, SAMPLES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--cycles", nargs="+", type=int, required=True)
    parser.add_argument("--mismatch", nargs="+", default=[], metavar="RUN",
                        help="CORNER, or CORNER_temp_T for the corner at T degrees, run with mismatch")
    parser.add_argument("--mismatch-cycles", nargs="+", type=int, default=[])
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of each --mismatch run")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/tone")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--transistor-only", action="store_true",
                        help="the transistor figures as the bench printed them, with no model runs")
    options = parser.parse_args(argv)
    if options.mismatch and (options.samples < 2 or not options.mismatch_cycles):
        parser.error("--mismatch needs --mismatch-cycles and --samples 2 or more")

    plain = [Run(corner, cycles) for corner in options.corners for cycles in options.cycles]
    mismatch = [Run.parse(text, cycles, options.samples) for text in options.mismatch
                for cycles in options.mismatch_cycles]

    def models(run):
        if options.transistor_only:
            return [None] * max(run.samples, 1)
        return [spectrum_of(model_record(folder / "model_parameters.json", run.cycles, SAMPLES), run.cycles, SAMPLES)
                for folder in model_folders(options.runs, run)]

    rows, harmonic_rows = [], []
    for run in plain:
        folder, = tone_folders(options.runs, run)
        model, = models(run)
        rows.append((run, transistor_tone(folder, run, options.transistor_only), model))
        if not options.transistor_only:
            model_folder, = model_folders(options.runs, run)
            harmonic_rows.append((
                run,
                harmonics(read_record(folder / "tone_record.txt"), run.cycles, SAMPLES),
                harmonics(model_record(model_folder / "model_parameters.json", run.cycles, SAMPLES), run.cycles, SAMPLES),
            ))
    sample_rows = [(run, seed, transistor_tone(folder, run, options.transistor_only), model)
                   for run in mismatch
                   for seed, (folder, model) in enumerate(zip(tone_folders(options.runs, run), models(run)), start=1)]

    stamp = (datetime.date.today().isoformat(), commit())
    text = document(rows, sample_rows, plain + mismatch, stamp, kept_text(options.out), harmonic_rows)
    options.out.write_text(text)
    for run, transistor, model in rows:
        line = f"{run.name} {run.cycles} cycles: transistor {transistor.sfdr_dbc:.1f} dBc at bin {transistor.spur_bin}"
        if model is not None:
            line += f", model {model.sfdr_dbc:.1f} dBc at bin {model.spur_bin}, {compare(transistor, model)[0]:+.1f} dB"
        print(line)
    for run, seed, transistor, model in sample_rows:
        line = (f"{run.name} {run.cycles} cycles sample {seed}: transistor {transistor.sfdr_dbc:.1f} dBc "
                f"at bin {transistor.spur_bin}")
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
