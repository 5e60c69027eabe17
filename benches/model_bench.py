"""Model bench: segment currents from 13 DC states of decoder, array and bias, then DNL and INL."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linearity, static  # noqa: E402

BITS = 8
RECORD = re.compile(r"^([a-z]+\d*)_(\d+) = (\S+)$")
# A failed operating point can fall back to a transient one, and a failed op leaves the
# previous plot's vectors in place, so both are refused.
FAILURES = re.compile(r"error|abort|singular|too small|transient op|iteration limit", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def state_block(index, code, vdd):
    lines = [f"* state {index}, code {code}"]
    for bit in range(BITS):
        high = (code >> bit) & 1
        lines.append(f"alter vd{bit} dc={vdd if high else 0}")
        lines.append(f"alter vdb{bit} dc={0 if high else vdd}")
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


def deck(root, header, netlist, vdd):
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
    for index, code in enumerate(static.STATE_CODES):
        text += state_block(index, int(code), vdd) + [""]
    text += [".endc", ".end", ""]
    return "\n".join(text)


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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(Path.cwd(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                float(environment("SIGNOFF_VDD")))
    for name, value in figures(records(simulate(folder, text))).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, static.ModelError, linearity.LinearityError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
