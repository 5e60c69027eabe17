#!/usr/bin/env python3
"""Routed Verilog with supply pins to a SPICE subcircuit of the kit's standard cells.

The kit's Verilog and SPICE views list a cell's pins in different orders, so every pin is
placed by name on its subcircuit's node. VPWR and VPB go to avdd, VGND and VNB to avss.
With the flow's SPEF, each signal net gets its total extracted capacitance as one capacitor
to avss; coupling capacitance is counted to ground and wire resistance is left out.
"""

import argparse
import glob
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "avdd", "VPB": "avdd", "VGND": "avss", "VNB": "avss"}
CONSTANTS = {"1'b1": "avdd", "1'h1": "avdd", "1'b0": "avss", "1'h0": "avss"}


class NetlistError(Exception):
    pass


def read_subcircuits(paths):
    """Pin order of every subcircuit in the given SPICE files."""
    pins = {}
    for path in paths:
        with open(path) as stream:
            lines = stream.read().splitlines()

        # join continuation lines
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)

        for line in joined:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"{path}: .subckt line without a name")
                pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


def kit_subcircuits(pdk_root):
    folder = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice")
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise NetlistError(f"no standard-cell SPICE under {folder}")
    return paths, read_subcircuits(paths)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# an escaped identifier runs to the next white space
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def split_statements(body):
    """Statements of a module body, cut at semicolons that are not inside an escaped name."""
    statements, current, index = [], [], 0
    while index < len(body):
        char = body[index]
        if char == "\\":
            end = index
            while end < len(body) and not body[end].isspace():
                end += 1
            current.append(body[index:end])
            index = end
            continue
        if char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
        index += 1
    if "".join(current).strip():
        raise NetlistError(f"statement without a semicolon: {''.join(current).strip()[:60]}")
    return [statement for statement in statements if statement]


def net_name(token):
    token = token.strip()
    if token in CONSTANTS:
        return CONSTANTS[token]
    if token.startswith("\\"):
        token = token[1:]
    if not re.fullmatch(r"[A-Za-z0-9_$\[\].]+", token):
        raise NetlistError(f"connection not understood: {token!r}")
    return token


def parse_module(text):
    """Module name, its ports with directions, and its instances."""
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError("no module found")
    if re.search(r"\bmodule\b", text[match.end():]):
        raise NetlistError("more than one module")
    name, body = match.group(1), match.group(3)

    directions, instances = {}, []
    for statement in split_statements(body):
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output", "inout"):
            if "[" in statement.split(None, 1)[1].split()[0]:
                raise NetlistError(f"bus port not supported: {statement}")
            for port in statement.split(None, 1)[1].split(","):
                directions[net_name(port)] = keyword
            continue
        if keyword == "wire":
            continue
        if keyword == "assign":
            raise NetlistError(f"assign statement not supported: {statement}")

        instance = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", statement, flags=re.S)
        if not instance:
            raise NetlistError(f"statement not understood: {statement[:80]}")
        cell, label, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            if pin in pins:
                raise NetlistError(f"{label}: pin {pin} connected twice")
            pins[pin] = net_name(net) if net else None
        if re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", connections).replace(",", "").strip():
            raise NetlistError(f"{label}: connections not understood: {connections[:80]}")
        instances.append((cell, net_name(label), pins))
    return name, directions, instances


def spice_name(net):
    """A node name that ngspice reads: brackets and dollar signs become underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


SPEF_UNITS = {"PF": 1e-12, "FF": 1e-15}


def read_spef(text):
    """Total capacitance in farads of every net of a SPEF file, by its Verilog name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, flags=re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise NetlistError("SPEF without a *C_UNIT in PF or FF")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)\b", text, flags=re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                match = re.fullmatch(r"\*(\d+)\s+(\S+)", line.strip())
                if not match:
                    raise NetlistError(f"SPEF name map line not understood: {line.strip()!r}")
                names[match.group(1)] = match.group(2)

    caps = {}
    for token, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        if token.startswith("*"):
            if token[1:] not in names:
                raise NetlistError(f"SPEF net {token} is not in the name map")
            token = names[token[1:]]
        net = token.replace("\\", "")
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {net}: capacitance {value!r} is not a number") from None
        if not 0 <= farads < 1e-9:
            raise NetlistError(f"SPEF net {net}: capacitance {value} out of range")
        if net in caps:
            raise NetlistError(f"SPEF net {net} is listed twice")
        caps[net] = farads
    if not caps:
        raise NetlistError("SPEF without any *D_NET")
    return caps


def convert(verilog_text, subcircuits, ports, source="", caps=None):
    module, directions, instances = parse_module(verilog_text)

    supplies = {net for net, direction in directions.items() if direction == "inout"}
    signals = [net for net in directions if net not in supplies]
    if sorted(ports) != sorted(signals):
        raise NetlistError(f"port list {ports} does not match the module's signal ports {signals}")

    # every supply net is on one side only
    rail = {}
    names = {}
    lines = []
    for cell, label, pins in instances:
        if cell not in subcircuits:
            raise NetlistError(f"{label}: cell {cell} has no subcircuit in the kit's SPICE")
        order = subcircuits[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{label}: {cell} has no pin {', '.join(unknown)}")

        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                net = pins.get(pin)
                if net is not None:
                    if net not in supplies and net not in ("avdd", "avss"):
                        raise NetlistError(f"{label}: supply pin {pin} on signal net {net}")
                    if rail.setdefault(net, SUPPLY_PINS[pin]) != SUPPLY_PINS[pin]:
                        raise NetlistError(f"{label}: net {net} is on both rails")
                nodes.append(SUPPLY_PINS[pin])
                continue

            net = pins.get(pin)
            if net is None:
                # an open pin gets a node of its own
                node = spice_name(f"{label}_{pin}_open")
            elif net in supplies:
                raise NetlistError(f"{label}: signal pin {pin} on supply net {net}")
            elif net in ("avdd", "avss"):
                node = net
            else:
                node = spice_name(net)
                if names.setdefault(node, net) != net:
                    raise NetlistError(f"nets {names[node]} and {net} both become node {node}")
            nodes.append(node)
        lines.append(f"X{spice_name(label)} {' '.join(nodes)} {cell}")

    header = [
        f"* {module} on the kit's standard cells, generated by flow/spice_netlist.py" + (f" from {source}" if source else ""),
        f".subckt {module} {' '.join(spice_name(port) for port in ports)} avdd avss",
    ]
    if caps is not None:
        # every net that reaches a cell pin, and only those, has its capacitance in the SPEF
        nodes = {spice_name(net): net for net in caps}
        unknown = sorted(set(nodes) - set(names))
        missing = sorted(set(names) - set(nodes))
        if unknown or missing or len(nodes) != len(caps):
            raise NetlistError(f"SPEF and netlist differ: SPEF nets not in the netlist {unknown}, "
                               f"netlist nets not in the SPEF {missing}")
        total = sum(caps.values())
        header.append(f"* wire capacitance of {len(caps)} nets from the flow's extraction, {total * 1e15:.3f} fF in all")
        lines += [f"Cwire_{node} {node} avss {caps[net]:.6g}" for node, net in sorted(nodes.items())]
    return "\n".join(header + lines + [".ends", ""])


def write(verilog, output, ports, pdk_root, spef=None):
    """Convert the netlist file verilog, with the wire capacitance of the SPEF file spef if
    given, into the SPICE file output; return the instance count."""
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    _, subcircuits = kit_subcircuits(pdk_root)
    with open(verilog) as stream:
        text = stream.read()
    caps = None
    source = os.path.basename(verilog)
    if spef is not None:
        with open(spef) as stream:
            caps = read_spef(stream.read())
        source += f" and {os.path.basename(spef)}"
    spice = convert(text, subcircuits, ports, source, caps)
    with open(output, "w") as stream:
        stream.write(spice)
    return spice.count("\nX")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="netlist written with supply pins")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="subcircuit signal ports in order, comma separated")
    parser.add_argument("--spef", help="the flow's extraction, whose net capacitance is added")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args(argv)

    try:
        count = write(args.verilog, args.output, args.ports.split(","), args.pdk_root, args.spef)
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    print(f"spice_netlist: {count} instances written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
