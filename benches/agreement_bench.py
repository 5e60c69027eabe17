"""Agreement bench: the model's settled output against the whole DAC on a 64-code ramp."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import dac_bench
from dac_bench import environment
from model_bench import BenchError, check_states, deck, numbers, records, simulate

# model_bench has put the project root on the path
from model import static  # noqa: E402

BITS = 8
PERIOD = 5e-9
STEPS = 64
LEAD = 3
# a code loaded at one rising edge is read just before the next
LATENCY = 1
TEMPLATE = Path(__file__).resolve().parent / "agreement.sp"

RAMP = np.rint(np.arange(STEPS) * (static.CODES - 1) / (STEPS - 1)).astype(int)


def sequence():
    """Codes at the data inputs, one a period: the lead at code 0, then the ramp."""
    return np.concatenate((np.zeros(LEAD, dtype=int), RAMP))


def data_sources(codes, per_line=4):
    """One PWL source a bit, changing at the falling clock edge with 100 ps edges."""
    stop = (len(codes) - 1 + LATENCY) * PERIOD
    voltage = ("0", "{vdd}")
    lines = []
    for bit in range(BITS - 1, -1, -1):
        levels = [voltage[(int(code) >> bit) & 1] for code in codes]
        points = [f"0 {levels[0]}"]
        for j in range(1, len(codes)):
            if levels[j] != levels[j - 1]:
                edge = (j - 1) * PERIOD + 2.7e-9
                points.append(f"{(edge - 50e-12) * 1e9:.2f}n {levels[j - 1]}")
                points.append(f"{(edge + 50e-12) * 1e9:.2f}n {levels[j]}")
        points.append(f"{stop * 1e9:.2f}n {levels[-1]}")
        lines.append(f"vd{bit} din{bit} 0 pwl(")
        for start in range(0, len(points), per_line):
            lines.append("+ " + " ".join(points[start:start + per_line]))
        lines[-1] += ")"
    return lines


def sample_lines(count):
    """Print the samples at 0 to count - 1 periods as sample_N, ten digits each."""
    lines = [f"let sample_{n} = idiff[{n}]" for n in range(count)]
    names = [f"sample_{n}" for n in range(count)]
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    return lines


def transistor_deck(template, header, netlist, codes):
    title, _, body = template.partition("\n")
    count = len(codes) + LATENCY
    parts = {
        "@data": "\n".join(data_sources(codes)),
        "@stop": f"{(count - 1) * PERIOD * 1e9:g}n",
        "@samples": "\n".join(sample_lines(count)),
    }
    for marker, text in parts.items():
        if body.count(marker) != 1:
            raise BenchError(f"template holds {marker} {body.count(marker)} times, expected once")
        body = body.replace(marker, text)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def simulate_dac(folder, text, root):
    """ngspice's output and messages for the whole DAC, with $ROOT set for the fixture."""
    path = folder / "agreement.sp"
    log = folder / "agreement.log"
    messages = folder / "agreement.err"
    path.write_text(text)
    environ = dict(os.environ, ROOT=str(root))
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environ,
                                stdout=output, stderr=errors)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {messages}")
    return log.read_text(errors="replace") + messages.read_text(errors="replace")


def samples(table, count):
    """Samples 0 to count - 1 from the records, refused unless whole, readable and finite."""
    values = table.get("sample", {})
    if sorted(values) != list(range(count)):
        raise BenchError(f"samples {sorted(values)} read, expected 0 to {count - 1}")
    try:
        result = np.array([float(values[n]) for n in range(count)])
    except ValueError:
        raise BenchError("unreadable sample value") from None
    if not np.all(np.isfinite(result)):
        raise BenchError(f"non-finite sample among {result.tolist()}")
    return result


def settled(record, lead=LEAD, steps=STEPS):
    """The ramp's settled samples, the first read one period after its code is loaded."""
    first = lead + LATENCY
    if len(record) < first + steps:
        raise BenchError(f"{len(record)} samples, the ramp needs {first + steps}")
    return np.asarray(record[first:first + steps], dtype=float)


def model_output(i_p, i_n, idle_p, idle_n, codes=RAMP):
    """The model's Ip - In at the ramp's codes and its LSB, (I(255) - I(0)) / 255."""
    ip, in_ = static.static_output(i_p, i_n, idle_p, idle_n, codes=codes)
    ends_p, ends_n = static.static_output(i_p, i_n, idle_p, idle_n, codes=[0, static.CODES - 1])
    ends = ends_p - ends_n
    lsb = (ends[1] - ends[0]) / (static.CODES - 1)
    if not lsb > 0:
        raise BenchError(f"model LSB of {lsb} A")
    return ip - in_, lsb


def errors(transistor, model, lsb):
    """transistor - model in LSB, absolute currents, with the worst, mean and endpoint errors."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size < 2:
        raise BenchError(f"{transistor.size} transistor samples against {model.size} model values")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and math.isfinite(lsb) and lsb > 0):
        raise BenchError("non-finite or non-positive input to the comparison")
    error = (transistor - model) / lsb
    worst = int(np.argmax(np.abs(error)))
    return {
        "max_error_lsb": float(abs(error[worst])),
        "worst_step": worst,
        "mean_error_lsb": float(np.mean(error)),
        "zero_error_lsb": float(error[0]),
        "full_scale_error_lsb": float(error[-1]),
    }


def model_side(folder, root, header, netlist, vdd):
    table = records(simulate(folder, deck(root, header, netlist, vdd)))
    check_states(table)
    i_p, i_n, idle_p, idle_n = static.segment_currents(numbers(table, "ip"), numbers(table, "in"))
    return model_output(i_p, i_n, idle_p, idle_n)


def transistor_side(folder, root, header, netlist):
    codes = sequence()
    text = transistor_deck(TEMPLATE.read_text(), header, netlist, codes)
    record = samples(records(simulate_dac(folder, text, root)), len(codes) + LATENCY)
    return settled(record)


def main():
    folder, root = Path(environment("SIGNOFF_DIR")), Path.cwd()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    model, lsb = model_side(folder, root, header, netlist, float(environment("SIGNOFF_VDD")))
    transistor = transistor_side(folder, root, header, netlist)
    result = errors(transistor, model, lsb)

    print(f"lsb_ua = {lsb * 1e6:.6g}")
    for name in ("max_error_lsb", "mean_error_lsb", "zero_error_lsb", "full_scale_error_lsb"):
        print(f"{name} = {result[name]:.6g}")
    print(f"worst_code = {RAMP[result['worst_step']]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dac_bench.BenchError, static.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
