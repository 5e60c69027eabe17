"""dac bench of the 8- or 10-bit DAC on whichever unit array signoff supplies, the schematic or the flat extraction."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import rotator  # noqa: E402

SEGMENTS = 12
TEMPLATE = Path(__file__).resolve().parent / "dac.sp"

# Probes of the schematic's first unit in each segment, as benches/dac.sp writes them
CASCODE = re.compile(r"@m\.xdut\.xarray\.xu(\d+)_0\.xcas\.")
MIDDLE = re.compile(r"\bxdut\.xarray\.xu(\d+)_0\.cs\b")

# ngspice lines that void the run, figure lines aside
FIGURE = re.compile(r"^\s*\w+ = \S+\s*$")
FAILURE = re.compile(r"error|abort|singular|too small|iteration limit", re.IGNORECASE)

MARKER = re.compile(r"@(\w+)@")

# stimulus timing in ps: data and rand_en change at the falling clock edge, with 100 ps edges
PERIOD_PS = 5000
DATA_EDGE_PS = 2700
EDGE_PS = 100
# rst_n rises in the low phase before the second rising edge, so the code loaded there has the
# pointer of reset and the one after it the model's first step
RELEASE_PS = 3950

RECORD = "every_code.txt"
TABLE = "every_code.csv"

# every ordered pair of distinct group values once, closing on its first value
CIRCUIT = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3)

# the 8-bit bench's codes: 255 right after the operating point, 22 full-scale toggles, then a
# code check whose endpoints are the last 0 and 255
CODES8 = (
    [255] + [0, 255] * 11
    + [127, 128, 127, 128, 1, 2, 3, 4, 8, 12, 16, 32, 48, 64, 128, 192, 85, 170, 51, 204, 102, 153, 17, 34,
       68, 136, 255, 254, 253, 252, 191, 63, 192, 0, 240, 15, 165, 0, 255]
)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Width:
    bits: int
    top: str
    array: str
    fixture: str
    first_code: str
    masters: tuple
    rotated: bool
    lsb_floor: str

    @property
    def full(self):
        return 2**self.bits - 1

    @property
    def segments(self):
        return 3 * (self.bits // 2)

    @property
    def and_lines(self):
        """The AND lines of the decoded groups, whose gates are wired with q and qb swapped."""
        return tuple(3 * group + 2 for group in range(4))

    @property
    def plain_lines(self):
        return tuple(line for line in range(self.segments) if line not in self.and_lines)


WIDTHS = {
    8: Width(8, "gasket_steer", "unit_array", "dac_fixture.spice", "first_code.spice",
             tuple(str(bit) for bit in range(8)), False, "4e-6"),
    10: Width(10, "gasket_steer10", "unit_array10", "dac10_fixture.spice", "first_code10.spice",
              tuple(str(bit) for bit in range(8)) + ("m0", "m1", "m2"), True, "1e-6"),
}


# netlist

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


def cascodes(array, segments=SEGMENTS):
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
    missing = [segment for segment in range(segments) if segment not in found]
    if missing:
        raise BenchError(f"no cascode found on segments {missing}")
    return found


# code sequences

def top_values(codes, width):
    return np.asarray(codes, dtype=np.int64) >> (width.bits - 2)


def code_pointers(rand):
    """Pointer in each code's cycle: the first code is loaded in reset, the rest follow the model.

    rand[j] is the rand_en level while code j is applied, so it decides the pointer of code j + 1.
    """
    rand = np.asarray(rand, dtype=np.int64)
    if rand.size < 2:
        raise BenchError("a rotated run needs at least two codes")
    return np.concatenate(([0], rotator.pointers(rand[1:])))


def top_lines(codes, rand, width):
    """Expected m0, m1, m2 (sel_p of the three top segments) of each code, one row a code."""
    return rotator.segments_on(top_values(codes, width), code_pointers(rand))


def covering_sequence():
    """Codes and rand_en levels of the dac10 run.

    In the fixed order: full-scale toggles, the twelve changes of the top group and the midscale
    carry. Then rand_en high until each change of the top group has met each pointer, and a
    short return to the fixed order before the endpoints. Outside the toggles and the carry the
    four lower groups walk CIRCUIT out of step with one another, so each makes every group step.
    """
    full = WIDTHS[10].full
    codes, rand = [full] + [0, full] * 5, [0] * 11
    walk = 0

    def step(value, flag):
        nonlocal walk
        lower = sum(CIRCUIT[(walk + 5 * group) % len(CIRCUIT)] << (2 * group) for group in range(4))
        codes.append((value << 8) + lower)
        rand.append(flag)
        walk += 1

    for value in CIRCUIT:
        step(value, 0)
    codes += [511, 512, 511, 512]
    rand += [0] * 4

    # the pointers depend on rand_en alone, so the high part's pointers are known up front
    start = len(codes)
    pointers = code_pointers(rand + [1] * 200)
    wanted = {(old, new, pointer) for old in range(4) for new in range(4) for pointer in range(3) if old != new}

    def gain(previous, index, depth):
        """Most changes still wanted that depth more cycles from index can meet."""
        if depth == 0:
            return 0
        best = 0
        for value in range(4):
            found = {(previous, value, int(pointers[index]))} & wanted
            wanted.difference_update(found)
            best = max(best, len(found) + gain(value, index + 1, depth - 1))
            wanted.update(found)
        return best

    while wanted:
        index = len(codes)
        if index - start >= 100:
            raise BenchError("the rand_en high part does not cover every change of the top group")
        previous = codes[-1] >> 8
        value = max(range(4), key=lambda value: (
            len({(previous, value, int(pointers[index]))} & wanted) + gain(value, index + 1, 3),
            len({(previous, value, int(pointers[index]))} & wanted), value != previous, -value))
        wanted.discard((previous, value, int(pointers[index])))
        step(value, 1)

    for value in (1, 2, 1):
        step(value, 0)
    return codes + [0, full], rand + [0, 0]


def every_code_sequence(codes, rand_en, width):
    """Full scale for the operating point, the codes in order, then the endpoints 0 and full scale."""
    body = [width.full] + [int(code) for code in codes] + [0, width.full]
    return body, [int(rand_en)] * len(body)


def every_code_part(count, parts, part):
    """Codes 0 to count - 1 split into parts runs of consecutive codes; the part-th of them."""
    if not 0 < parts <= count or not 0 <= part < parts:
        raise BenchError(f"part {part} of {parts} over {count} codes")
    return list(range(part * count // parts, (part + 1) * count // parts))


# deck

def nanoseconds(picoseconds):
    whole, rest = divmod(int(picoseconds), 1000)
    return f"{whole}.{rest:03d}".rstrip("0").rstrip(".") + "n"


def pwl(name, node, levels):
    """A source on node that takes levels[j] from the falling clock edge before the j-th rising one."""
    voltage = ("0", "{vdd}")
    points = [f"0 {voltage[levels[0]]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = (index - 1) * PERIOD_PS + DATA_EDGE_PS
            points.append(f"{nanoseconds(edge - EDGE_PS // 2)} {voltage[levels[index - 1]]} "
                          f"{nanoseconds(edge + EDGE_PS // 2)} {voltage[levels[index]]}")
    if len(points) == 1:
        points.append(f"{nanoseconds(len(levels) * PERIOD_PS)} {voltage[levels[0]]}")
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 5):
        lines.append("+ " + " ".join(points[start:start + 5]))
    lines[-1] += ")"
    return lines


def columns(words, per_line, first, rest="+"):
    lines = []
    for start in range(0, len(words), per_line):
        lines.append((first if not lines else rest) + " " + " ".join(words[start:start + per_line]))
    return lines


def stimulus(codes, rand, width):
    text = ["* data, changed at the falling clock edge, one code a period from 0 ns"]
    text += columns([str(code) for code in codes], 30, "* codes:", "*")
    for bit in range(width.bits - 1, -1, -1):
        text += pwl(f"vd{bit}", f"din{bit}", [(code >> bit) & 1 for code in codes])
    if width.rotated:
        text.append("")
        text += columns([str(flag) for flag in rand], 30, "* rand_en:", "*")
        text += pwl("vrand", "rand", list(rand))
        text.append("* rotator reset through the operating point and the first rising edge")
        text.append(f"vrst rst 0 pwl(0 0 {nanoseconds(RELEASE_PS - EDGE_PS // 2)} 0 "
                    f"{nanoseconds(RELEASE_PS + EDGE_PS // 2)} {{vdd}})")
    return "\n".join(text)


def fixture(width, codes):
    high = int(codes[0] == width.full)
    return "\n".join([f"* first code {codes[0]}", f".param first_high={high}",
                      f".include $ROOT/benches/{width.fixture}", f".include $ROOT/benches/{width.first_code}"])


def saves(width):
    segments = range(width.segments)
    sel = [f"v(xdut.sel_p{k}) v(xdut.sel_n{k})" for k in segments]
    nodes = [f"v(xdut.xarray.x{k}) v(xdut.xarray.xu{k}_0.cs)" for k in segments]
    masters = [f"v(xdut.q{k}) v(xdut.qb{k})" for k in width.masters]
    lines = [f"v(xdut.xdec.line{k}) v(xdut.xdec.lineb{k})" for k in segments]
    text = columns(sel, 4, "save") + columns(nodes, 3, "save") + ["save v(xdut.vload)"]
    text += columns(masters, 4, "save") + columns(lines, 3, "save")
    return "\n".join(text)


def cascode_probe(segment):
    return f"@m.xdut.xarray.xu{segment}_0.xcas.msky130_fd_pr__nfet_01v8[vdsat]"


def rotation_check(codes, rand, width):
    """Lines that count the cycles whose three top sel lines differ from the model's rotation."""
    expected = top_lines(codes, rand, width)
    first = width.segments - 3
    text = ["", "* top sel lines against the model's rotation, the pointer of each cycle from rand_en"]
    for line in range(3):
        text += columns([str(value) for value in expected[:, line]], 40, f"compose top{line} values")
    text += ["let rotation_errors = 0", "let j = 0", "while j < count", "  let wrong = 0"]
    for line in range(3):
        segment = first + line
        text.append(f"  let on = v(xdut.sel_p{segment})[j + 1] gt v(xdut.sel_n{segment})[j + 1]")
        text.append(f"  let wrong = wrong + abs(on - top{line}[j])")
    text += ["  if wrong > 0", "    let rotation_errors = rotation_errors + 1", "    let code = codes[j]",
             "    echo \"rotation miss: code $&code in cycle $&j\"", "  end", "  let j = j + 1", "end",
             "echo \"rotation_errors = $&rotation_errors\""]
    return "\n".join(text)


def render(template, width, codes, rand=None, record=False):
    """The bench deck of one width and code sequence, before signoff's header and netlist."""
    codes = [int(code) for code in codes]
    if codes[0] != width.full or codes[-2:] != [0, width.full]:
        raise BenchError(f"the codes must start at {width.full} and end on 0 and {width.full}")
    if any(not 0 <= code <= width.full for code in codes):
        raise BenchError(f"a code lies outside 0 to {width.full}")
    if width.rotated:
        if rand is None or len(rand) != len(codes):
            raise BenchError("a rotated run needs one rand_en level a code")
    count = len(codes)
    segments = range(width.segments)
    nets = ["xdut.sel_p{0} xdut.sel_n{0}".format(k) for k in segments]
    parts = {
        "top": width.top,
        "fixture": fixture(width, codes),
        "stimulus": stimulus(codes, rand, width),
        "saves": saves(width),
        "masters": " ".join(width.masters),
        "lines": " ".join(str(k) for k in segments),
        "segments": " ".join(str(k) for k in segments),
        "plain_lines": " ".join(str(k) for k in width.plain_lines),
        "and_lines": " ".join(str(k) for k in width.and_lines),
        "cascode_saves": "\n".join(f"save {cascode_probe(k)}" for k in segments),
        "cascode_margins": "\n".join(
            f"let m{k} = v(xdut.xarray.x{k}) - v(xdut.xarray.xu{k}_0.cs) - {cascode_probe(k)}" for k in segments),
        "stop": nanoseconds(count * PERIOD_PS),
        "last": nanoseconds((count - 1) * PERIOD_PS),
        "codes": "\n".join(columns([str(code) for code in codes], 20, "compose codes values")),
        "full_code": str(width.full),
        "lsb_floor": width.lsb_floor,
        "record": f"wrdata {RECORD} idiff" if record else "",
        "rotation": rotation_check(codes, rand, width) if width.rotated else "",
        "sel_nets": " ".join(nets),
        "master_nets": " ".join(f"xdut.q{k} xdut.qb{k}" for k in width.masters),
        "line_nets": " ".join(f"xdut.xdec.line{k} xdut.xdec.lineb{k}" for k in segments),
    }
    unknown = sorted(set(MARKER.findall(template)) - set(parts))
    if unknown:
        raise BenchError(f"template markers with no text: {unknown}")
    return MARKER.sub(lambda match: parts[match.group(1)], template)


def deck(template, probes, header, netlist):
    title, _, body = template.partition("\n")
    if probes is not None:
        body = CASCODE.sub(lambda match: f"@m.xdut.xarray.{probes[int(match.group(1))][0]}.", body)
        body = MIDDLE.sub(lambda match: f"xdut.xarray.{probes[int(match.group(1))][1]}", body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


# simulation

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


def whole(name, default=None):
    """A whole-number parameter from signoff's --at, which passes every value as a float."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise BenchError(f"no {name}: pass --at {name}=N")
        return default
    try:
        number = float(value)
    except ValueError:
        number = float("nan")
    if not number.is_integer():
        raise BenchError(f"{name} = {value!r} is not a whole number")
    return int(number)


def write_table(folder, codes, rand, width):
    """every_code.csv from the settled samples: code, rand_en, pointer and Ip - In of each cycle."""
    path = folder / RECORD
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < len(codes) + 1 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape} values for {len(codes)} codes")
    times = table[1:len(codes) + 1, 0]
    if np.any(np.abs(times - np.arange(1, len(codes) + 1) * PERIOD_PS * 1e-12) > 1e-12):
        raise BenchError(f"{path}: samples are not at multiples of 5 ns")
    pointers = code_pointers(rand) if width.rotated else np.zeros(len(codes), dtype=np.int64)
    lines = ["cycle,code,rand_en,pointer,idiff_a"]
    for index, code in enumerate(codes):
        lines.append(f"{index},{code},{rand[index]},{pointers[index]},{table[index + 1, 1]:.9e}")
    (folder / TABLE).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="dac bench of the whole DAC")
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=8)
    parser.add_argument("--every-code", action="store_true",
                        help="one part of every code, from --at codes=N parts=P part=K rand_en=0|1")
    options = parser.parse_args(argv)
    width = WIDTHS[options.bits]

    if options.every_code:
        if not width.rotated:
            raise BenchError("the every-code run is a 10-bit run")
        part = every_code_part(whole("codes", width.full + 1), whole("parts", 8), whole("part"))
        rand_en = whole("rand_en", 0)
        if rand_en not in (0, 1):
            raise BenchError(f"rand_en = {rand_en}, expected 0 or 1")
        codes, rand = every_code_sequence(part, rand_en, width)
    elif width.rotated:
        codes, rand = covering_sequence()
    else:
        codes, rand = list(CODES8), None

    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    probes = cascodes(subcircuit(Path(netlist).read_text(), width.array), width.segments)
    text = deck(render(TEMPLATE.read_text(), width, codes, rand, options.every_code), probes, header, netlist)
    folder = Path(environment("SIGNOFF_DIR"))
    run(folder, text, Path.cwd())
    if options.every_code:
        write_table(folder, codes, rand, width)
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
