"""dac bench on whichever unit_array signoff supplies, the schematic or the flat extraction."""

import os
import re
import subprocess
import sys
from pathlib import Path

SEGMENTS = 12
TEMPLATE = Path(__file__).resolve().parent / "dac.sp"

# Probes of the schematic's first unit in each segment, as benches/dac.sp writes them
CASCODE = re.compile(r"@m\.xdut\.xarray\.xu(\d+)_0\.xcas\.")
MIDDLE = re.compile(r"\bxdut\.xarray\.xu(\d+)_0\.cs\b")

# ngspice lines that void the run, figure lines aside
FIGURE = re.compile(r"^\s*\w+ = \S+\s*$")
FAILURE = re.compile(r"error|abort|singular|too small|iteration limit", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def subcircuit(netlist, name):
    """Lines of one .subckt, continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and keyword == ".ends":
            return body
        elif inside:
            body.append(words)
    raise BenchError(f"no subcircuit {name} in the netlist")


def cascodes(array):
    """Segment -> (cascode instance, its source net) in a flat array, or None in the schematic.

    A cascode is the nfet with its gate on vcas and its drain on the segment's node xk. The
    extraction numbers its devices and names inner nets by position, so each run looks them up.
    """
    if any(words[0].lower() == "xu0_0" for words in array):
        return None
    found = {}
    for words in array:
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        match = re.fullmatch(r"x(\d+)", drain)
        if match and gate == "vcas" and "nfet" in words[5].lower():
            found.setdefault(int(match.group(1)), (words[0].lower(), source))
    missing = [segment for segment in range(SEGMENTS) if segment not in found]
    if missing:
        raise BenchError(f"no cascode found on segments {missing}")
    return found


def deck(template, probes, header, netlist):
    title, _, body = template.partition("\n")
    if probes is not None:
        body = CASCODE.sub(lambda match: f"@m.xdut.xarray.{probes[int(match.group(1))][0]}.", body)
        body = MIDDLE.sub(lambda match: f"xdut.xarray.{probes[int(match.group(1))][1]}", body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run(folder, text, root, name="dac.sp"):
    path = folder / name
    path.write_text(text)
    # the shared fixture includes the upper cells through $ROOT
    environ = dict(os.environ, ROOT=str(root))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environ, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line) and not FIGURE.match(line):
            raise BenchError(f"ngspice: {line.strip()}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    probes = cascodes(subcircuit(Path(netlist).read_text(), "unit_array"))
    text = deck(TEMPLATE.read_text(), probes, header, netlist)
    run(Path(environment("SIGNOFF_DIR")), text, Path.cwd())
    return 0


def command(label, main):
    """Exit with main's status, or print why the bench failed and exit with 1."""
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command("dac", main)
