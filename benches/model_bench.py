"""Model bench: segment currents from 13 DC states of decoder, array and bias, then DNL and INL,
and with the line delays and step shapes of the whole clocked DAC, SFDR."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac_bench  # noqa: E402
from model import dynamic, linearity, settling, spectrum, static, steps  # noqa: E402

BITS = 8
RECORD = re.compile(r"^([a-z]+\d*)_(\d+) = (\S+)$")
# A failed operating point can fall back to a transient one, and a failed op leaves the
# previous plot's vectors in place, so both are refused.
FAILURES = re.compile(r"error|abort|singular|too small|transient op|iteration limit", re.IGNORECASE)

AC_LOW = 10e6
AC_HIGH = 100e6
NOISE_CODE = 128
NOISE_LOW = 1e3
NOISE_HIGH = 100e6
# above the flicker corner of the unit sources
WHITE_LOW = 10e6
NOISE_FILE = "model_noise.txt"
PARAMETER_FILE = "model_parameters.json"
LOAD = 50.0
PERIOD = 5e-9
SAMPLES = 1024
POINTS = 32
SEED = 1
TONES = (("sfdr_19mhz", 97), ("sfdr_90mhz", 461))
STEPS_TEMPLATE = Path(__file__).resolve().parent / "steps.sp"
STEPS_DECK = "steps.sp"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def register_at(code, vdd):
    lines = []
    for bit in range(BITS):
        high = (code >> bit) & 1
        lines.append(f"alter vd{bit} dc={vdd if high else 0}")
        lines.append(f"alter vdb{bit} dc={0 if high else vdd}")
    return lines


def state_block(index, code, vdd):
    lines = [f"* state {index}, code {code}"] + register_at(code, vdd)
    lines += [
        "op",
        f'echo "plot_{index} = $curplot"',
        f"let ip_{index} = (v(avdd) - v(outp)) / 50",
        f"let in_{index} = (v(avdd) - v(outn)) / 50",
        f"print ip_{index} in_{index}",
    ]
    for bit in range(BITS):
        lines.append(f"let q{bit}_{index} = v(q{bit}) - v(qb{bit})")
    for line in range(static.LINES):
        lines.append(f"let sel{line}_{index} = v(sel_p{line}) - v(sel_n{line})")
    lines.append("print " + " ".join(f"q{bit}_{index}" for bit in range(BITS)))
    lines.append("print " + " ".join(f"sel{line}_{index}" for line in range(static.LINES)))
    return lines


def admittance_block(index):
    """Y of each output into the array, from the ammeter current over the node voltage."""
    lines = [f"ac dec 1 {AC_LOW:g} {AC_HIGH:g}"]
    for side in ("p", "n"):
        lines += [
            f"let y{side} = vsense{side}#branch / v(out{side})",
            f"let g{side}_{index} = real(y{side}[0])",
            f"let c{side}low_{index} = imag(y{side}[0]) / (2 * pi * {AC_LOW:g})",
            f"let c{side}high_{index} = imag(y{side}[1]) / (2 * pi * {AC_HIGH:g})",
        ]
    lines.append(f"print gp_{index} cplow_{index} cphigh_{index} gn_{index} cnlow_{index} cnhigh_{index}")
    return lines


def noise_block(vdd):
    return [f"* noise at code {NOISE_CODE}"] + register_at(NOISE_CODE, vdd) + [
        f"noise v(outp, outn) iprobep dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "let noisetotal_0 = onoise_total",
        "print noisetotal_0",
        "setplot previous",
        f"wrdata {NOISE_FILE} onoise_spectrum",
    ]


def deck(root, header, netlist, vdd, dynamic=False):
    """The 13 DC states, and with dynamic their .ac, then .noise, all in one deck so that every
    analysis sees the same mismatch draw."""
    text = [
        "* Gasket-Steer model bench, DC states of decoder, array and bias",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/cml_decoder.spice",
        f".include {root}/cells/bias.spice",
        f".include {root}/benches/model_fixture.spice",
        "",
        ".control",
    ]
    if dynamic:
        # The output swings differentially, so outn is driven in antiphase while Y_p is read,
        # which takes the coupling between the two outputs in.
        text += ["alter iprobep acmag=1", "alter iproben acmag=1", "alter iproben acphase=180", ""]
    for index, code in enumerate(static.STATE_CODES):
        text += state_block(index, int(code), vdd) + (admittance_block(index) if dynamic else []) + [""]
    if dynamic:
        text += noise_block(vdd)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def clocked_deck(header, netlist):
    """The steps bench on the whole DAC at 200 MS/s, which writes steps.WAVEFORMS."""
    return dac_bench.deck(STEPS_TEMPLATE.read_text(), None, header, netlist)


def simulate(folder, text):
    """ngspice's output, then its messages, which it writes unbuffered and apart."""
    path = folder / "model_states.sp"
    log = folder / "model_states.log"
    messages = folder / "model_states.err"
    path.write_text(text)
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=errors)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {messages}")
    return log.read_text(errors="replace") + messages.read_text(errors="replace")


def records(report):
    """Values by name and state index, from a log with no failure in it."""
    table = {}
    for line in report.splitlines():
        line = line.strip()
        match = RECORD.match(line)
        if not match:
            if FAILURES.search(line):
                raise BenchError(f"ngspice: {line}")
            continue
        name, index, value = match.group(1), int(match.group(2)), match.group(3)
        if index in table.setdefault(name, {}):
            raise BenchError(f"{name}_{index} printed twice")
        table[name][index] = value
    return table


def numbers(table, name):
    count = static.STATE_CODES.size
    values = table.get(name, {})
    if sorted(values) != list(range(count)):
        raise BenchError(f"{name}: states {sorted(values)} read, expected 0 to {count - 1}")
    try:
        result = [float(values[index]) for index in range(count)]
    except ValueError:
        raise BenchError(f"{name}: unreadable value among {list(values.values())}") from None
    if not all(math.isfinite(value) for value in result):
        raise BenchError(f"{name}: non-finite value among {result}")
    return result


def check_states(table):
    """Every state must be a fresh operating point with the register at its code."""
    plots = table.get("plot", {})
    if len(set(plots.values())) != static.STATE_CODES.size:
        raise BenchError(f"operating points missing or repeated: {plots}")
    for bit in range(BITS):
        levels = numbers(table, f"q{bit}")
        for index, code in enumerate(static.STATE_CODES):
            if (levels[index] > 0) != bool((int(code) >> bit) & 1):
                raise BenchError(f"state {index}: q{bit} - qb{bit} = {levels[index]:.3f} V for code {code}")


def figures(table):
    check_states(table)
    i_p, i_n, idle_p, idle_n = static.segment_currents(numbers(table, "ip"), numbers(table, "in"))
    curve = static.differential(i_p, i_n, idle_p, idle_n)
    result = {
        "dnl_lsb": linearity.worst(linearity.dnl(curve)),
        "inl_lsb": linearity.worst(linearity.inl(curve)),
        "lsb_ua": linearity.lsb(curve) * 1e6,
    }
    for line in range(static.LINES):
        result[f"segment_p{line}_ua"] = i_p[line] * 1e6
        result[f"segment_n{line}_ua"] = i_n[line] * 1e6
    result["idle_p_ua"] = idle_p * 1e6
    result["idle_n_ua"] = idle_n * 1e6
    return result


def scalar(table, name):
    values = table.get(name, {})
    if list(values) != [0]:
        raise BenchError(f"{name}: printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name}: unreadable value {values[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: non-finite value")
    return value


def noise(folder, table):
    """White density of Ip - In and its total from NOISE_LOW to fs/2, both estimates from .noise.

    The loads are noiseless and about 50 ohm up to fs/2, so the differential output voltage
    over 50 ohm is the DAC's own current noise.
    """
    frequency, (density,) = settling.read_wrdata(folder / NOISE_FILE, 1)
    band = frequency >= WHITE_LOW
    if np.count_nonzero(band) < 3:
        raise BenchError(f"{NOISE_FILE}: {np.count_nonzero(band)} points above {WHITE_LOW:g} Hz")
    return float(np.sqrt(np.mean(density[band] ** 2))) / LOAD, scalar(table, "noisetotal") / LOAD


def parameters(folder, table):
    """The model's parameters of this run, from the states, their .ac and the .noise, and from the
    clocked DAC's steps the line delays and step shapes, timed from the clock edge."""
    i_p, i_n, idle_p, idle_n = static.segment_currents(numbers(table, "ip"), numbers(table, "in"))
    g_p, g_n, g_idle_p, g_idle_n = dynamic.segment_terms(numbers(table, "gp"), numbers(table, "gn"))
    c_p, c_n, c_idle_p, c_idle_n = dynamic.segment_terms(numbers(table, "cphigh"), numbers(table, "cnhigh"))

    time, clock, sel_p, sel_n, output = steps.read(folder)
    rise, fall = dynamic.delay_tables(steps.line_delays(time, clock, sel_p, sel_n))

    # full-scale steps, each timed from its clock edge plus the current-weighted line delay
    both = dynamic.KINDS.index("both")
    weights = i_p + i_n
    (rise_time, rise_shape), (fall_time, fall_shape), levels = steps.step_shapes(
        time, clock, output, dynamic.weighted_delay(rise[both], weights), dynamic.weighted_delay(fall[both], weights))
    density, total = noise(folder, table)

    result = dynamic.Parameters(
        period=PERIOD, load_resistance=LOAD,
        segment_p=i_p, segment_n=i_n, idle_p=idle_p, idle_n=idle_n,
        conductance_p=g_p, conductance_n=g_n, conductance_idle_p=g_idle_p, conductance_idle_n=g_idle_n,
        capacitance_p=c_p, capacitance_n=c_n, capacitance_idle_p=c_idle_p, capacitance_idle_n=c_idle_n,
        rise_delay=rise, fall_delay=fall,
        step_rise_time=rise_time, step_rise=rise_shape, step_fall_time=fall_time, step_fall=fall_shape,
        noise_density=density,
        notes={
            "noise": "estimate from .noise at code 128 with noiseless loads; ngspice has no periodic noise analysis",
            "noise_total_a": total,
            "conductance_hz": AC_LOW,
            "capacitance_hz": AC_HIGH,
            "step_levels_a": levels,
            "delays": "from the rising clock edge at the pin, on the whole clocked DAC's own mismatch draw",
        },
    )
    result.check()
    return result


def dynamic_figures(model):
    curve = static.differential(model.segment_p, model.segment_n, model.idle_p, model.idle_n)
    result = {}
    for name, cycles in TONES:
        record = dynamic.waveform(model, static.tone_codes(cycles, SAMPLES), points=POINTS, seed=SEED)
        found = spectrum.sfdr(record, cycles, SAMPLES)
        result[f"{name}_dbc"] = found.sfdr_dbc
        result[f"{name}_spur_mhz"] = found.spur_bin / (SAMPLES * PERIOD) / 1e6

    amplitude = (curve[-1] - curve[0]) / 2
    total = model.notes["noise_total_a"]
    result["snr_nyquist_db_estimate"] = 20 * math.log10(amplitude / math.sqrt(2) / total)
    result["noise_density_pa_estimate"] = model.noise_density * 1e12

    for direction in ("rise", "fall"):
        table = dynamic.delay_table(model, direction)
        for kind, row in zip(dynamic.KINDS, table):
            for line, value in enumerate(row):
                result[f"delay_{direction}_{kind}_line{line}_ns"] = value * 1e9
    delays = np.concatenate((dynamic.delay_table(model, "rise"), dynamic.delay_table(model, "fall")))
    result["line_skew_ps"] = (np.max(delays) - np.min(delays)) * 1e12
    for code in (0, static.CODES - 1):
        cap_p, cap_n = dynamic.node_capacitance(model, [code])
        result[f"capacitance_p_code{code}_ff"] = cap_p[0] * 1e15
        result[f"capacitance_n_code{code}_ff"] = cap_n[0] * 1e15
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static", action="store_true",
                        help="solve the DC states alone and print the static figures")
    options = parser.parse_args(arguments)

    folder, root = Path(environment("SIGNOFF_DIR")), Path.cwd()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    for name in (NOISE_FILE, steps.WAVEFORMS, PARAMETER_FILE):
        (folder / name).unlink(missing_ok=True)
    text = deck(root, header, netlist, float(environment("SIGNOFF_VDD")), dynamic=not options.static)
    table = records(simulate(folder, text))
    result = figures(table)
    if not options.static:
        # The two decks of a sample do not share one mismatch draw. ngspice draws per device in
        # netlist order and the two netlists differ, so the delays and step shapes of a mismatch
        # sample come from the whole DAC's own draw at that seed.
        dac_bench.run(folder, clocked_deck(header, netlist), root, name=STEPS_DECK)
        model = parameters(folder, table)
        model.save(folder / PARAMETER_FILE)
        result.update(dynamic_figures(model))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dac_bench.BenchError, static.ModelError, linearity.LinearityError, settling.WaveformError,
            spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
