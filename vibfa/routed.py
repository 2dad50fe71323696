"""The routed logic top as a transistor subcircuit for the power bench.

The stock flow leaves a gate-level netlist and its extraction. We write each
cell as an instance of the kit's transistor subcircuit and put each net's
total extracted capacitance, coupling included, from the net to ground. The
extraction holds no cell pins, because the cells' own gates and junctions
already load the nets. Wire resistance is left out, as in the array's
extraction. Buses are flattened to NAMEBIT (fine[3] becomes fine3). The ports
come in the order given, each bus from bit 0, then vdd and vss, so that a
reordering by the flow never reaches the benches.

    python3 -m vibfa.routed ROUTED.v ROUTED.spef CELLS.spice OUT.spice PORT...
"""

import re
import sys
from pathlib import Path

from vibfa.netlist import NetlistError, join_lines

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}

# The kit's output pin names. CTS leaves dummy clock loads with these open.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


class RoutedError(Exception):
    pass


def spice_name(name):
    """A node name that ngspice takes: brackets, dots and dollars become underscores."""
    name = name.strip().lstrip("\\")
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
    if match:
        return match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    try:
        lines = join_lines(text)
    except NetlistError as error:
        raise RoutedError(f"the cell netlist: {error}") from None
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            ports[tokens[1]] = tokens[2:]
    if not ports:
        raise RoutedError("the cell netlist holds no subcircuit")
    return ports


# Verilog: identifiers, escaped identifiers (ended by white space) and punctuation
TOKEN = re.compile(r"\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-F_xXzZ]+|\d+|[()\[\]{},;.:=]")


def tokens(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise RoutedError(f"unreadable Verilog near {gap.strip()[:40]!r}")
        found.append(match.group(0).strip())
        position = match.end()
    if text[position:].strip():
        raise RoutedError(f"unreadable Verilog near {text[position:].strip()[:40]!r}")
    return found


def net_reference(words, start):
    """A net in a connection: NAME or NAME[BIT]. Returns the name and the next index."""
    name = words[start]
    if name in "()[]{},;.:" or re.fullmatch(r"\d.*", name):
        raise RoutedError(f"a connection holds {name!r}, not a net")
    if start + 3 < len(words) and words[start + 1] == "[" and words[start + 3] == "]":
        return f"{name}[{words[start + 2]}]", start + 4
    return name, start + 1


def parse_verilog(text):
    """The top module's ports, as (name, direction, width), and its instances."""
    words = tokens(text)
    if words.count("module") != 1:
        raise RoutedError("the routed netlist must hold exactly one module")
    index = words.index("module")
    top = words[index + 1]
    index = words.index(";", index) + 1
    ports = []
    instances = []
    while index < len(words):
        word = words[index]
        if word == "endmodule":
            return top, ports, instances
        end = words.index(";", index)
        statement = words[index:end]
        index = end + 1
        if word in ("input", "output", "inout"):
            width = 1
            names = statement[1:]
            if names[0] == "[":
                width = abs(int(names[1]) - int(names[3])) + 1
                if min(int(names[1]), int(names[3])) != 0:
                    raise RoutedError(f"port range of {names[5]} does not end at 0")
                names = names[5:]
            for name in names:
                if name != ",":
                    ports.append((name, word, width))
        elif word in ("wire", "assign", "supply0", "supply1"):
            if word == "assign":
                raise RoutedError("the routed netlist holds an assign, which has no cell")
        else:
            cell, instance = statement[0], statement[1]
            if statement[2] != "(" or statement[-1] != ")":
                raise RoutedError(f"instance {instance} is not written as CELL NAME (...)")
            pins = {}
            position = 3
            while position < len(statement) - 1:
                if statement[position] == ",":
                    position += 1
                    continue
                if statement[position] != ".":
                    raise RoutedError(f"instance {instance} has a connection by position")
                pin = statement[position + 1]
                if statement[position + 2] != "(":
                    raise RoutedError(f"instance {instance}, pin {pin}: no net")
                if statement[position + 3] == ")":
                    pins[pin] = None
                    position += 4
                    continue
                net, position = net_reference(statement, position + 3)
                if statement[position] != ")":
                    raise RoutedError(f"instance {instance}, pin {pin}: a bus or a constant")
                pins[pin] = net
                position += 1
            instances.append((cell, instance, pins))
    raise RoutedError("the routed netlist has no endmodule")


def parse_spef(text):
    """Total capacitance of each net in farads, by net name."""
    unit = None
    names = {}
    caps = {}
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise RoutedError(f"unreadable capacitance unit: {line.strip()}")
            unit = float(fields[1]) * UNITS[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "map"
        elif fields[0] in ("*PORTS", "*D_NET"):
            section = None
        elif section == "map" and fields[0].startswith("*") and len(fields) == 2:
            names[fields[0]] = fields[1].replace("\\", "")
        if fields[0] == "*D_NET":
            if unit is None:
                raise RoutedError("the extraction gives no capacitance unit before its nets")
            if len(fields) != 3:
                raise RoutedError(f"unreadable net line: {line.strip()}")
            name = names.get(fields[1], fields[1])
            try:
                caps[name] = float(fields[2]) * unit
            except ValueError:
                raise RoutedError(f"unreadable net capacitance: {line.strip()}") from None
    if not caps:
        raise RoutedError("the extraction holds no net")
    return caps


def port_nodes(ports, order):
    widths = {name: width for name, _, width in ports}
    if sorted(widths) != sorted(order):
        raise RoutedError(f"the module's ports {sorted(widths)} are not those given, {sorted(order)}")
    nodes = []
    for name in order:
        width = widths[name]
        if width == 1:
            nodes.append(spice_name(name))
        else:
            nodes.extend(f"{spice_name(name)}{bit}" for bit in range(width))
    return nodes


def write_subcircuit(verilog, spef, cells, order, cells_path, supply="VDD", ground="VSS"):
    """The SPICE text of the routed module, its cell count and its summed wire capacitance."""
    top, ports, instances = parse_verilog(verilog)
    caps = parse_spef(spef)
    subcircuits = cell_ports(cells)
    nodes = port_nodes(ports, order)
    lines = [f"* {top}: routed by the stock flow, written by python3 -m vibfa.routed",
             f".include {cells_path}",
             f".subckt {top} " + " ".join(nodes) + " vdd vss"]
    used = set()
    names = {}
    for cell, instance, pins in instances:
        if cell not in subcircuits:
            raise RoutedError(f"cell {cell} of {instance} is not in the cell netlist")
        order = subcircuits[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise RoutedError(f"{instance}: pins {sorted(unknown)} are not ports of {cell}")
        connected = []
        for port in order:
            if port == supply:
                connected.append("vdd")
            elif port == ground:
                connected.append("vss")
            elif pins.get(port) is None and port in OUTPUT_PINS:
                connected.append(f"{spice_name(instance)}_{port}_open")
            elif pins.get(port) is None:
                raise RoutedError(f"{instance}: input {port} of {cell} is not connected")
            else:
                net = spice_name(pins[port])
                if names.setdefault(net, pins[port]) != pins[port]:
                    raise RoutedError(f"nets {names[net]} and {pins[port]} both become {net}")
                connected.append(net)
                used.add(net)
        lines.append(f"X{spice_name(instance)} " + " ".join(connected) + f" {cell}")
    total = 0.0
    missing = sorted(used - {spice_name(name) for name in caps})
    if missing:
        raise RoutedError(f"{len(missing)} nets have no extracted capacitance, {missing[0]} first")
    for name, value in sorted(caps.items()):
        net = spice_name(name)
        if net not in used and net not in nodes:
            raise RoutedError(f"the extraction's net {name} is not in the routed netlist")
        if value > 0:
            lines.append(f"Cw_{net} {net} vss {value:.6e}")
            total += value
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(instances), total


def main():
    if len(sys.argv) < 6:
        print("usage: python3 -m vibfa.routed ROUTED.v ROUTED.spef CELLS.spice OUT.spice PORT...", file=sys.stderr)
        sys.exit(2)
    verilog, spef, cells, out = (Path(arg) for arg in sys.argv[1:5])
    try:
        text, count, total = write_subcircuit(verilog.read_text(), spef.read_text(), cells.read_text(),
                                              sys.argv[5:], cells.resolve())
    except (RoutedError, OSError) as error:
        print(f"vibfa.routed: error: {error}", file=sys.stderr)
        sys.exit(1)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"vibfa.routed: {count} cells, {total * 1e12:.2f} pF of wiring, {out}")


if __name__ == "__main__":
    main()
