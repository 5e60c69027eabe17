"""Datasheet plots in doc/ from named run folders (make plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import tone_record  # noqa: E402
from model import linearity, settling, spectrum, static  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
# the model's own tones, as the SFDR rows use them
MODEL_TONES = ((97, 1024), (461, 1024))
SIZE = (6.4, 3.4)
# each model --out folder is named after its corner
MODEL_COMMAND = "signoff sim signoff/gasket_steer.toml model --corner {corner}"
SETTLING_COMMAND = "signoff sim signoff/gasket_steer.toml settling --corner tt_1v80_27C"
DPI = 80


class PlotError(RuntimeError):
    pass


def printed(folder):
    """Figures a command bench printed in its run folder's command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure line {line!r}") from None
    return found


def sample_folders(parent, bench, name="command.log"):
    folders = sorted(path.parent for path in Path(parent).glob(f"spec/{bench}/*/{name}"))
    if not folders:
        raise PlotError(f"{parent}: no run of bench {bench}")
    return folders


def model_curve(figures):
    try:
        i_p = [figures[f"segment_p{line}_ua"] * 1e-6 for line in range(static.LINES)]
        i_n = [figures[f"segment_n{line}_ua"] * 1e-6 for line in range(static.LINES)]
        idle = figures["idle_p_ua"] * 1e-6, figures["idle_n_ua"] * 1e-6
    except KeyError as error:
        raise PlotError(f"model run printed no {error}") from None
    return static.differential(i_p, i_n, *idle)


def model_runs(parents, name="command.log"):
    """(run folder, its command) of every model sample under the --out folders of each corner."""
    return [(folder, MODEL_COMMAND.format(corner=Path(parent).name))
            for parent in parents for folder in sample_folders(parent, "model", name)]


def worst_linearity(parents):
    """The model run with the largest printed DNL, over every corner and sample."""
    scored = []
    for folder, command in model_runs(parents):
        figures = printed(folder)
        if "dnl_lsb" not in figures:
            raise PlotError(f"{folder}: no dnl_lsb printed")
        scored.append((figures["dnl_lsb"], str(folder), command))
    return Path(max(scored)[1]), max(scored)[2]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def run_label(folder):
    """The run folder's name, corner and sample, for the titles."""
    return Path(folder).name


def plot_linearity(folder, command, path):
    curve = model_curve(printed(folder))
    codes = np.arange(static.CODES)
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].step(codes[:-1], linearity.dnl(curve), where="post", linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, linearity.inl(curve), linewidth=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"{command}, {run_label(folder)}", fontsize=7)
    save(figure, path)


def spectrum_db(record, samples):
    amplitude = spectrum.amplitudes(record, samples)
    amplitude[0] = 0
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / amplitude.max())


def stem(axis, spectrum, frequency, label, color):
    axis.vlines(frequency, -140, spectrum, color=color, linewidth=0.8, label=label)


def model_sfdr(parameters, cycles, samples):
    record = tone_record.model_record(parameters, cycles, samples)
    return tone_record.spectrum_of(record, cycles, samples), record


def plot_model_spectra(parents, path):
    """Both model tones of the sample with the lowest SFDR at the first tone."""
    cycles, samples = MODEL_TONES[0]
    runs = model_runs(parents, "model_parameters.json")
    scores = [model_sfdr(folder / "model_parameters.json", cycles, samples)[0].sfdr_dbc for folder, _ in runs]
    worst, command = runs[int(np.argmin(scores))]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (cycles, samples) in zip(axes, MODEL_TONES):
        tone, record = model_sfdr(worst / "model_parameters.json", cycles, samples)
        frequency = np.arange(samples // 2 + 1) * 200 / samples
        stem(axis, spectrum_db(record, samples), frequency, "model", "C0")
        axis.set_title(f"{cycles / samples * 200:.2f} MHz, SFDR {tone.sfdr_dbc:.1f} dBc", fontsize=8)
        axis.set_xlabel("MHz")
        axis.set_ylim(-100, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBc")
    figure.suptitle(f"{command}, {run_label(worst)}", fontsize=7)
    save(figure, path)


def plot_settling(folder, command, path):
    time, columns = settling.read_wrdata(Path(folder) / "settling.txt", 2 + 2 * static.LINES)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time * 1e9, columns[1] * 1e3, linewidth=0.8, label="Ip - In")
    axis.set_xlabel("ns")
    axis.set_ylabel("mA")
    clock = axis.twinx()
    clock.plot(time * 1e9, columns[0], color="0.7", linewidth=0.6)
    clock.set_ylabel("clk (V)")
    axis.set_zorder(clock.get_zorder() + 1)
    axis.patch.set_visible(False)
    axis.grid(alpha=0.3)
    axis.set_title(f"{command}, codes 0 0 127 128 128 127 128 0 255 255 0 255 0", fontsize=7)
    save(figure, path)


def plot_tone_record(runs, corners, cycles_list, path):
    figure, axes = plt.subplots(len(corners), len(cycles_list), figsize=(SIZE[0], 2.2 * len(corners)),
                                sharex="col", sharey=True, squeeze=False)
    samples = tone_record.SAMPLES
    frequency = np.arange(samples // 2 + 1) * 200 / samples
    for row, corner in enumerate(corners):
        parameters, = tone_record.model_folders(runs, tone_record.Run(corner, cycles_list[0]))
        for column, cycles in enumerate(cycles_list):
            folder, = tone_record.tone_folders(runs, tone_record.Run(corner, cycles))
            transistor = tone_record.read_record(folder / "tone_record.txt")
            model = tone_record.model_record(parameters / "model_parameters.json", cycles, samples)
            axis = axes[row][column]
            stem(axis, spectrum_db(transistor, samples), frequency, "transistors", "C3")
            axis.plot(frequency, spectrum_db(model, samples), "o", markersize=1.5, color="C0", label="model")
            axis.set_title(f"{corner}, {cycles} cycles", fontsize=7)
            axis.set_ylim(-100, 5)
            axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=6, loc="upper right")
    for row in axes:
        row[0].set_ylabel("dBc")
    for axis in axes[-1]:
        axis.set_xlabel("MHz")
    figure.suptitle("signoff sim signoff/gasket_steer.toml tone --corner C --at cycles=N, "
                    "and model --corner C --samples 0", fontsize=7)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, nargs="+", required=True,
                        help="signoff --out folders of model runs with mismatch samples, each named after its corner")
    parser.add_argument("--settling", type=Path, required=True, help="signoff --out folder of a settling run")
    parser.add_argument("--tone", type=Path, default=ROOT / "build/tone")
    parser.add_argument("--corners", nargs="+", default=["tt_1v80_27C", "ss_1v62_m40C", "ff_1v98_85C"])
    parser.add_argument("--cycles", nargs="+", type=int, default=[25, 115])
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    # the 400 MS/s row adds a run of its own beside the plain corner's
    settling_folder = options.settling / "spec/settling/tt_1v80_27C"

    plot_linearity(*worst_linearity(options.model), options.out / "linearity.png")
    plot_model_spectra(options.model, options.out / "model_spectra.png")
    plot_settling(settling_folder, SETTLING_COMMAND, options.out / "settling.png")
    plot_tone_record(options.tone, options.corners, options.cycles, options.out / "tone_spectra.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, tone_record.RecordError, spectrum.SpectrumError, OSError, ImportError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
