"""Reduce an extracted netlist for the converter benches.

Magic writes every finger of a multi-finger transistor as a device of its own,
every dummy too, and about 1700 wiring capacitors, 90 of them on floating
metal. Simulated as it is, the drawn array makes the converter benches two to
three times slower than the schematic. We merge the fingers that share all
four nets, model, width and length into one device with m equal to their
count and the mean of their junction geometry, and drop dummies whose drain,
gate and source sit on one net, which is the reduction LVS makes before it
compares. The junction terms are linear in area and perimeter, so m copies of
the mean finger give exactly the fingers' capacitance. Writing the sum as one
device with ng fingers does not: the kit's model then takes the given
geometry for the whole device and gives about 20% less drain capacitance.
Floating nets (about 90 pieces of metal that Magic ties to ground through
1e15 Ohm) are removed exactly by a star-mesh transform. They had doubled the
time of a DC sweep. Every other capacitor and every resistor is kept as it is.

    python3 -m vibfa.netlist IN.spice OUT.spice
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params


def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6:
        raise NetlistError(f"short device line: {line}")
    name, nets, model = tokens[0], tokens[1:5], tokens[5]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"parameter without value in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{name} has m = {params['m']}, which merging would lose")
    return Device(name, nets, model, params)


def merge_key(device):
    drain, gate, source, bulk = device.nets
    swapped = source < drain
    if swapped:
        drain, source = source, drain
    params = device.params
    return (device.model, drain, gate, source, bulk, params["w"], params["l"], params.get("ng", "1"),
            params.get("pre_layout", "")), swapped


def merge_devices(devices):
    """Merged devices in first-seen order, with the count of dropped dummies."""
    groups = {}
    dropped = 0
    for device in devices:
        drain, gate, source, _ = device.nets
        if drain == gate == source:
            dropped += 1
            continue
        key, swapped = merge_key(device)
        values = {name: parse_value(device.params.get(name, "0")) for name in GEOMETRY}
        if swapped:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        if key not in groups:
            groups[key] = {"name": device.name, "count": 0, **{name: 0.0 for name in GEOMETRY}}
        group = groups[key]
        group["count"] += 1
        for name in GEOMETRY:
            group[name] += values[name]

    merged = []
    for key, group in groups.items():
        model, drain, gate, source, bulk, width, length, fingers, pre_layout = key
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model, f"w={width}", f"l={length}", f"ng={fingers}"]
        if count > 1:
            fields.append(f"m={count}")
        fields += [f"{name}={group[name] / count:.6g}" for name in GEOMETRY]
        if pre_layout:
            fields.append(f"pre_layout={pre_layout}")
        merged.append(" ".join(fields))
    return merged, dropped


def reduce_capacitors(capacitors, floating):
    """Capacitors as {(net, net): farad}, parallel ones summed and floating nets removed."""
    network = defaultdict(float)
    for (first, second), value in capacitors.items():
        if first != second:
            network[tuple(sorted((first, second)))] += value

    # star-mesh: a floating node with C_i to net i becomes C_i C_j / sum(C) between each pair
    for node in sorted(floating):
        neighbours = defaultdict(float)
        for pair in [pair for pair in network if node in pair]:
            other = pair[1] if pair[0] == node else pair[0]
            neighbours[other] += network.pop(pair)
        total = sum(neighbours.values())
        if total <= 0:
            continue
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                network[(first, second)] += neighbours[first] * neighbours[second] / total
    return dict(network)


def merge_netlist(text):
    lines = join_lines(text)
    devices = []
    capacitors = defaultdict(float)
    kept = []
    first_device = None
    ports = None
    device_nets = set()
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError("more than one .subckt")
            ports = set(tokens[2:])
        elif head[0] == "c":
            if len(tokens) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            capacitors[(tokens[1], tokens[2])] += parse_value(tokens[3])
            continue
        elif head.startswith("rfloat"):
            continue
        elif head[0] == "x":
            if len(tokens) >= 6 and tokens[5] in MOS_MODELS:
                devices.append(parse_mos(line))
                device_nets.update(devices[-1].nets)
                if first_device is None:
                    first_device = len(kept)
                continue
            device_nets.update(token for token in tokens[1:] if "=" not in token)
        elif head[0] == "r":
            device_nets.update(tokens[1:3])
        elif not (head.startswith("*") or head == ".ends"):
            raise NetlistError(f"unexpected line: {line}")
        kept.append(line)
    if ports is None:
        raise NetlistError("no .subckt line")
    if not devices:
        raise NetlistError("no MOS devices found")
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends line")

    merged, dropped = merge_devices(devices)
    cap_nets = {net for pair in capacitors for net in pair}
    floating = cap_nets - device_nets - ports
    reduced = reduce_capacitors(capacitors, floating)
    cap_lines = [f"Cw{index} {first} {second} {value:.6g}"
                 for index, ((first, second), value) in enumerate(sorted(reduced.items()))]
    notes = [f"* {len(devices)} MOS fingers merged into {len(merged)} devices, {dropped} shorted dummies dropped",
             f"* {len(capacitors)} capacitors into {len(reduced)}, {len(floating)} floating nets removed"]
    body = kept[:first_device] + notes + merged + kept[first_device:ends[-1]] + cap_lines + kept[ends[-1]:]
    return "\n".join(body) + "\n", len(devices), len(merged)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m vibfa.netlist IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge_netlist(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"vibfa.netlist: {error}", file=sys.stderr)
        return 1
    header = f"* generated by python3 -m vibfa.netlist from {source}\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"{target}: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
