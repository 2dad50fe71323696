# Preamp array layout from the kit's PCells, sized from spice/vibfa_preamp*.sp (make layout)

import json
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vibfa_preamp_array.gds"
BUSES = GDS.with_suffix(".buses.json")
PNG = ROOT / "doc" / "vibfa_preamp_array.png"
LYP = Path(os.environ["KLAYOUT_PATH"].split(":")[0]) / "tech" / "sg13g2.lyp"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
LABEL_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


def fail(message):
    print(f"vibfa_preamp_array.py: {message}", file=sys.stderr)
    sys.exit(1)


# schematic sizes

def microns(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        fail(f"cannot read the size {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def subcircuit(path, name):
    """Ports and instances of one .subckt: {name: (nodes, model, {key: value})}."""
    lines, inside, ports, instances = [], False, [], {}
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, instances
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0]] = (plain[:-1], plain[-1], values)
    fail(f"no .subckt {name} in {path}")


def mos_size(values):
    ng = int(values.get("ng", "1"))
    return {"w": microns(values["w"]), "l": microns(values["l"]), "ng": ng}


def res_size(values, model):
    return {"w": microns(values["w"]), "l": microns(values["l"]), "b": int(values.get("b", "0")), "model": model}


array_ports, array_parts = subcircuit(ROOT / "spice" / "vibfa_preamp_array.sp", "vibfa_preamp_array")
preamp_ports, preamp_parts = subcircuit(ROOT / "spice" / "vibfa_preamp.sp", "vibfa_preamp")


def by_gate(parts, port):
    found = [(name, nodes, values) for name, (nodes, model, values) in parts.items() if model.endswith("nmos") and nodes[1] == port]
    if not found:
        fail(f"no NMOS with its gate on {port}")
    return found


# preamp devices, found by their nets
pair_a = by_gate(preamp_parts, "inp") + by_gate(preamp_parts, "refp")
pair_b = by_gate(preamp_parts, "inn") + by_gate(preamp_parts, "refn")
tails = by_gate(preamp_parts, "bias")
footers = by_gate(preamp_parts, "pdb")
RESISTORS = ("rppd", "rsil")
loads = {nodes[1]: res_size(values, model) for name, (nodes, model, values) in preamp_parts.items()
         if model in RESISTORS and nodes[0] == "avdd"}
if len(pair_a) != 2 or len(pair_b) != 2 or len(tails) != 2 or set(loads) != {"outp", "outn"}:
    fail("vibfa_preamp is not two pairs, two tails and two loads")
if len(footers) != 1 or {nodes[2] for name, nodes, values in tails} != {footers[0][1][0]} or footers[0][1][2] != "avss":
    fail("vibfa_preamp needs one footer between its tails' sources and avss")

slices = sorted((name for name, (nodes, model, values) in array_parts.items() if model == "vibfa_preamp"),
                key=lambda name: int(re.sub(r"\D", "", name)))
slice_nets = [dict(zip(preamp_ports, array_parts[name][0])) for name in slices]
count = len(slices)
middle = count // 2
slice_of = {nets[port]: (k, port) for k, nets in enumerate(slice_nets) for port in ("outp", "outn")}

averaging, segments = {}, {}
for name, (nodes, model, values) in array_parts.items():
    if model not in RESISTORS:
        continue
    ends = [slice_of.get(node) for node in nodes[:2]]
    if all(ends) and ends[0][1] == ends[1][1] and abs(ends[0][0] - ends[1][0]) == 1:
        averaging[(min(ends[0][0], ends[1][0]), ends[0][1])] = res_size(values, model)
    else:
        segments[name] = (nodes[:2], res_size(values, model))
if len(averaging) != 2 * (count - 1):
    fail("the averaging chain is incomplete")

# closures: chains of equal straight segments from an end output to the other end's opposite output
closures = []
for start in sorted(node for nodes, size in segments.values() for node in nodes if slice_of.get(node, (None,))[0] == 0):
    net, chain, used = start, [], set()
    while True:
        step_on = [(name, nodes, size) for name, (nodes, size) in segments.items() if net in nodes and name not in used]
        if len(step_on) != 1:
            fail(f"the closure from {start} does not run on as one chain at {net}")
        name, nodes, size = step_on[0]
        used.add(name)
        chain.append(size)
        net = nodes[1] if nodes[0] == net else nodes[0]
        if net in slice_of:
            break
    (k0, side0), (k1, side1) = slice_of[start], slice_of[net]
    if k1 != count - 1 or side0 == side1 or any(size != chain[0] for size in chain) or chain[0]["b"]:
        fail(f"the closure from {start} is not a chain of equal straight segments to the far end")
    closures.append((start, net, dict(chain[0], segments=len(chain))))
if len(closures) != 2 or sum(size["segments"] for _, _, size in closures) != len(segments):
    fail("expected two closures and no other resistors")

pulldown = [values for nodes, model, values in array_parts.values() if model.endswith("nmos") and nodes[1] == "pd"]
if len(pulldown) != 1 or any(model.endswith("nmos") for name, (nodes, model, values) in array_parts.items() if nodes[1] != "pd"):
    fail("expected the bias pull-down as the array's only transistor outside the preamps")
footer, pulldown = mos_size(footers[0][2]), mos_size(pulldown[0])


def matched(devices, what):
    sizes = [mos_size(values) for name, nodes, values in devices]
    fingers = {(round(size["w"] / size["ng"], 4), size["l"]) for size in sizes}
    if len(fingers) != 1 or any(size["ng"] % 2 for size in sizes):
        fail(f"the {what} need equal fingers and an even finger count each to share their sources")
    return sizes


size_a, size_b, size_t = matched(pair_a, "pair A devices"), matched(pair_b, "pair B devices"), matched(tails, "tails")
if footer["ng"] % 4:
    fail("the footer is split in two halves beside the tails, each with its drain in the middle, and needs a finger count divisible by four")

# drawing helpers

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vibfa_preamp_array")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(name, text, x, y):
    top.shapes(layout.layer(*LABEL_LAYERS[name])).insert(pya.DText(text, snap(x), snap(y)))


def number(value):
    return f"{snap(value):.4f}".rstrip("0").rstrip(".") + "u"


class Placed:
    """A PCell placed in the top cell, and its shapes in the top cell's um."""

    def __init__(self, kind, params, x, y, rotation=pya.DTrans.R0):
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's PCell {kind} did not build")
        self.trans = pya.DTrans(rotation, snap(x), snap(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell

    def boxes(self, name):
        found, shapes = [], self.cell.begin_shapes_rec(layer[name])
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(self.trans))
            shapes.next()
        return found


class Mos(Placed):
    """An NMOS PCell whose stripes and gates are known: even stripes are sources, odd ones drains."""

    def __init__(self, width, length, fingers, x, y):
        super().__init__("nmos", {"w": number(width), "l": number(length), "ng": str(fingers)}, x, y)
        self.finger = width / fingers
        self.y0, self.y1 = y, y + self.finger
        self.stripes = sorted(box.center().x for box in self.boxes("Metal1") if box.height() > self.finger - 0.01)
        self.gates = sorted((box.left, box.right) for box in self.boxes("GatPoly"))
        if len(self.stripes) != fingers + 1 or len(self.gates) != fingers:
            fail(f"the nmos PCell drew {len(self.stripes)} stripes and {len(self.gates)} gates for ng={fingers}")
        self.x0, self.x1 = x, max(box.right for box in self.boxes("Activ"))

    def gate_bar(self, fingers, side, reach=()):
        """Poly bars and contacts over the chosen fingers at one end, one M1 bar over them; returns its centre y."""
        edge, out = (self.y1, 1) if side == "top" else (self.y0, -1)
        groups = []
        for finger in sorted(fingers):
            if groups and groups[-1][-1] == finger - 1:
                groups[-1].append(finger)
            else:
                groups.append([finger])
        for group in groups:
            left, right = self.gates[group[0]][0], self.gates[group[-1]][1]
            for finger in group:
                gate_left, gate_right = self.gates[finger]
                middle_x = (gate_left + gate_right) / 2
                rect("GatPoly", gate_left, edge + out * 0.18, gate_right, edge + out * 0.30)
                rect("Cont", middle_x - 0.08, edge + out * 0.40, middle_x + 0.08, edge + out * 0.56)
                left, right = min(left, middle_x - 0.15), max(right, middle_x + 0.15)
            rect("GatPoly", left, edge + out * 0.30, right, edge + out * 0.66)
        xs = [x for finger in fingers for x in self.gates[finger]] + list(reach)
        rect("Metal1", min(xs) - 0.1, edge + out * 0.35, max(xs) + 0.1, edge + out * 0.61)
        return edge + out * 0.48

    def strap(self, stripes, y, reach=()):
        """An M2 strap at height y with a via on each chosen stripe."""
        for index in stripes:
            via1(self.stripes[index], y)
        xs = [self.stripes[index] for index in stripes] + list(reach)
        rect("Metal2", min(xs) - 0.25, y - 0.2, max(xs) + 0.25, y + 0.2)

    def to_rail(self, stripes, rail_top):
        for index in stripes:
            x = self.stripes[index]
            rect("Metal1", x - 0.08, rail_top - 0.1, x + 0.08, self.y0)

    def short(self, rail_top):
        """A dummy: every gate and stripe joined at the bottom and tied down to rail_top."""
        self.gate_bar(range(len(self.gates)), "bottom", reach=[self.stripes[0], self.stripes[-1]])
        self.to_rail(range(len(self.stripes)), rail_top)


def resistor_params(size):
    """PCell parameters of a netlist resistor, or of a run of straight segments in series."""
    params = {"w": number(size["w"]), "l": number(size["l"])}
    if "segments" in size:
        params.update({"NumberOfSegments": size["segments"], "SegmentConnection": "Serial"})
    else:
        params["b"] = str(size["b"])
    return params


def resistor(size, x, y):
    return Placed(size["model"], resistor_params(size), x, y)


def snap(value):
    return round(value / 0.005) * 0.005


def via1(x, y):
    # A stripe centre can fall between grid points, which the via's fixed width does not allow
    x, y = snap(x), snap(y)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cuts(name, size, xs, ys):
    for x in xs:
        for y in ys:
            rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def grid(start, stop, pitch):
    count = int((stop - start) / pitch) + 1
    return [snap(start + (stop - start - (count - 1) * pitch) / 2 + n * pitch) for n in range(count)]


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def line(x, y0, y1):
    rect("Metal3", x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)


def bus(name, x0, x1, y, height=0.4):
    rect(name, x0 - 0.2, y - height / 2, x1 + 0.2, y + height / 2)


def ptap(x0, x1, y0, y1):
    Placed("ptap1", {"w": number(x1 - x0), "l": number(y1 - y0)}, x0, y0)


def rise(x, y0, y1, from_bar=True):
    """From an M1 bar (or an M2 strap) at y0 up or down an M3 line to an M4 bus at y1."""
    if from_bar:
        via1(x, y0)
    via2(x, y0)
    line(x, y0, y1)
    via3(x, y1)


# pitch and tracks
# The slices are plain copies rather than mirrored, so every device keeps one orientation.

def pair_width(sizes):
    return sum(size["ng"] for size in sizes) * (sizes[0]["l"] + 0.38) + 0.3


width_a, width_b = pair_width(size_a), pair_width(size_b)
width_t = pair_width(size_t)
resistors = list(loads.values()) + list(averaging.values())
resistor_pitch = max(size["w"] for size in resistors) + 1.4
PAIR_GAP = 1.2
pitch = snap(max(width_a + width_b + PAIR_GAP + 2.0, width_t + 2.5, 4 * resistor_pitch))
step = pitch / 4
TRACK = 0.7
centers = [k * pitch for k in range(count)]

# M3 lines of a slice, as offsets from its centre; the outputs run over the loads
offset = {"outp": -step / 2, "outn": step / 2, "bias": 0.0}
left_edge, right_edge = -PAIR_GAP / 2 - width_a, PAIR_GAP / 2 + width_b
for (signal, reference), start, end in ((pair_a, -step / 2 - 0.9, left_edge + 0.4), (pair_b, step / 2 + 0.9, right_edge - 0.4)):
    names = (signal[1][1], reference[1][1], signal[1][2])
    spacing = (end - start) / (len(names) - 1)
    if abs(spacing) < 0.8:
        fail("the pairs are too narrow for their M3 lines")
    offset.update({name: snap(start + n * spacing) for n, name in enumerate(names)})

# vertical plan
RAIL_TOP = 1.2
tail_y = RAIL_TOP + 0.35
tail_tallest = max(size_t[0]["w"] / size_t[0]["ng"], footer["w"] / footer["ng"], pulldown["w"] / pulldown["ng"])
taps = sorted({nets[port] for nets in slice_nets for port in ("refp", "refn")}, key=lambda net: int(re.sub(r"\D", "", net)))
channel = tail_y + tail_tallest + 0.61 + 1.0
level = {name: channel + n * TRACK for n, name in enumerate(["bias", "pd", "pdb"] + taps)}
pair_y = channel + len(level) * TRACK + 1.2
pair_finger = size_a[0]["w"] / size_a[0]["ng"]
upper = pair_y + pair_finger + 0.61 + 1.0
level["vinp"], level["vinn"] = upper, upper + TRACK
# The outn and outp jumpers run side by side for half a pitch, so they are kept apart to cut their coupling.
JUMPER_GAP = 2.5
jumper_low = {"outn": upper + 2 * TRACK + 0.8}
jumper_low["outp"] = jumper_low["outn"] + JUMPER_GAP
resistor_y = jumper_low["outp"] + 0.8 + 0.43
tallest = max(size["l"] for size in resistors)
jumper_high = {"outp": resistor_y + tallest + 0.43 + 0.8}
jumper_high["outn"] = jumper_high["outp"] + JUMPER_GAP
supply_y = jumper_high["outn"] + 3.0
avdd_low, avdd_high = supply_y - 1.0, supply_y + 3.0
CLOSURE_GAP = 2.5
first, last = centers[0] - 2 * pitch, centers[-1] + 2 * pitch

# AVSS: the M1 rail with M2 to M5 over it and TopMetal1 over the rail and the tail row
# The supply is taken to enter at both ends of the TopMetal1 bus. Vias tie every level along the whole
# rail, so each preamp's footer finds the thick metal within a micron.
AVSS_LOW = -2.6
avss_top = tail_y + tail_tallest
rail = (first - 12, last + 12)
rect("Metal1", rail[0], AVSS_LOW, rail[1], RAIL_TOP)
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    rect(name, rail[0], AVSS_LOW, rail[1], 0.9)
rect("TopMetal1", rail[0], AVSS_LOW, rail[1], avss_top)
for name in ("Via1", "Via2", "Via3", "Via4"):
    cuts(name, 0.19, grid(rail[0] + 0.5, rail[1] - 0.5, 1.0), [-2.2, -1.7, -1.2, -0.7, -0.2])
cuts("TopVia1", 0.42, grid(rail[0] + 0.8, rail[1] - 0.8, 1.0), [-1.95, -0.95, 0.05])
ptap(rail[0] + 0.5, rail[1] - 0.5, 0.15, 0.65)

# tail row: pull-down, dummy, 17 preamps' tails each between its footer's halves, dummy, dummy pull-down
tail_total = sum(size["w"] for size in size_t)
tail_fingers = sum(size["ng"] for size in size_t)
finger_t = size_t[0]["w"] / size_t[0]["ng"]
finger_f = footer["w"] / footer["ng"]
# The drain straps sit above the footers' gate bars, so the pdb risers can pass under them.
straps_t = {tails[0][1][0]: snap(tail_y + 0.6 * finger_t), tails[1][1][0]: snap(tail_y + 0.85 * finger_t)}
if straps_t[tails[0][1][0]] - 0.2 < tail_y + finger_f + 0.7:
    fail("the tails' fingers are too short for their drain straps above the footer")
foot_rows = grid(tail_y + 0.45, tail_y + min(finger_t, finger_f) - 0.45, 0.5)


def drains(pattern, device):
    return [2 * n + 1 for n, name in enumerate(pattern) if name == device]


def pattern(first_count, second_count):
    """Drain stripes of two devices: ABBA where both have an even count of them, else alternating."""
    if first_count == second_count and first_count % 2 == 0:
        return ["A", "B", "B", "A"] * (first_count // 2)
    order = []
    while first_count or second_count:
        if first_count:
            order.append("A")
            first_count -= 1
        if second_count:
            order.append("B")
            second_count -= 1
    return order


tail_order = pattern(size_t[0]["ng"] // 2, size_t[1]["ng"] // 2)
half_w, half_ng = footer["w"] / 2, footer["ng"] // 2
width_f = half_ng * (footer["l"] + 0.38) + 0.3
width_off = pulldown["ng"] * (pulldown["l"] + 0.38) + 0.3
FOOT_GAP = 1.0
pdb_xs, foot_probes, avss_taps, foot_taps = [], [], [], []
for k, center in enumerate(centers):
    tail = Mos(tail_total, size_t[0]["l"], tail_fingers, center - width_t / 2, tail_y)
    bar = tail.gate_bar(range(tail_fingers), "top", reach=[center])
    rise(center, bar, level["bias"])

    # The foot is an M2 plate over the lower part of the fingers, with a column of vias on each
    # source and footer drain stripe, so the drop from a footer to the tails stays a fraction of a mV.
    sources = list(range(0, tail_fingers + 1, 2))
    foot_xs = []
    for index in sources:
        for y in foot_rows:
            via1(tail.stripes[index], y)
        foot_taps.append((k, tail.stripes[index], (1 if index in (0, tail_fingers) else 2) / tail_fingers))
    for x in (center - width_t / 2 - FOOT_GAP - width_f, center + width_t / 2 + FOOT_GAP):
        half = Mos(half_w, footer["l"], half_ng, x, tail_y)
        bar = half.gate_bar(range(half_ng), "top")
        rise(x + width_f / 2, bar, level["pdb"])
        pdb_xs.append(x + width_f / 2)
        half.to_rail(range(0, half_ng + 1, 2), RAIL_TOP)
        for index in range(1, half_ng + 1, 2):
            for y in foot_rows:
                via1(half.stripes[index], y)
            foot_xs.append(half.stripes[index])
            foot_probes.append((k, half.stripes[index]))
        for index in range(0, half_ng + 1, 2):
            avss_taps.append((k, half.stripes[index], (1 if index in (0, half_ng) else 2) / footer["ng"]))
    rect("Metal2", min(foot_xs) - 0.25, foot_rows[0] - 0.25, max(foot_xs) + 0.25, foot_rows[-1] + 0.25)

    for device, (name, nodes, values) in zip("AB", tails):
        net = nodes[0]
        tail.strap(drains(tail_order, device), straps_t[net], reach=[center + offset[net]])
        line(center + offset[net], straps_t[net], pair_y + 0.25 * pair_finger)
        via2(center + offset[net], straps_t[net])

for center in (centers[0] - pitch, centers[-1] + pitch):
    Mos(tail_total, size_t[0]["l"], tail_fingers, center - width_t / 2, tail_y).short(RAIL_TOP)

off_x = centers[0] - pitch - width_t / 2 - 4.0 - width_off
off = Mos(pulldown["w"], pulldown["l"], pulldown["ng"], off_x, tail_y)
off.to_rail(range(0, pulldown["ng"] + 1, 2), RAIL_TOP)
off_drain = off_x + width_off + 1.0
off_gate = off_x - 1.0
off.strap(range(1, pulldown["ng"] + 1, 2), tail_y + pulldown["w"] / pulldown["ng"] / 2, reach=[off_drain])
rise(off_drain, tail_y + pulldown["w"] / pulldown["ng"] / 2, level["bias"], from_bar=False)
rise(off_gate, off.gate_bar(range(pulldown["ng"]), "top", reach=[off_gate]), level["pd"])
Mos(pulldown["w"], pulldown["l"], pulldown["ng"], centers[-1] + pitch + width_t / 2 + 4.0, tail_y).short(RAIL_TOP)

bus("Metal4", off_drain, centers[-1], level["bias"])
bus("Metal4", off_gate - 1.0, off_gate, level["pd"])
bus("Metal4", min(pdb_xs), max(pdb_xs), level["pdb"])
label("Metal4", "bias", centers[middle], level["bias"])
label("Metal4", "pd", off_gate - 0.8, level["pd"])
label("Metal4", "pdb", centers[middle], level["pdb"])
label("Metal1", "avss", centers[middle], RAIL_TOP / 2)

# pair row: pair A left and pair B right of each centre, ABBA where the finger count allows
pair_fingers = sum(size["ng"] for size in size_a)
order_a = pattern(size_a[0]["ng"] // 2, size_a[1]["ng"] // 2)
order_b = pattern(size_b[0]["ng"] // 2, size_b[1]["ng"] // 2)
straps_p = {"tail": pair_y + 0.25 * pair_finger, "outn": pair_y + 0.5 * pair_finger, "outp": pair_y + 0.75 * pair_finger}
tap_xs = {net: [] for net in taps}


def fingers_of(order, device):
    return [finger for n, name in enumerate(order) if name == device for finger in (2 * n, 2 * n + 1)]


for k, center in enumerate(centers):
    nets = slice_nets[k]
    pairs = {}
    for side, devices, sizes, order, x in (("A", pair_a, size_a, order_a, center + left_edge),
                                           ("B", pair_b, size_b, order_b, center + PAIR_GAP / 2)):
        total = sum(size["w"] for size in sizes)
        pair = Mos(total, sizes[0]["l"], pair_fingers, x, pair_y)
        pairs[side] = pair
        # first device of each list has its gate on an input, the second on a tap
        signal, reference = devices
        top_gate, bottom_gate = signal[1][1], reference[1][1]
        bar = pair.gate_bar(fingers_of(order, "A"), "top", reach=[center + offset[top_gate]])
        rise(center + offset[top_gate], bar, level["vin" + top_gate[-1]])
        bar = pair.gate_bar(fingers_of(order, "B"), "bottom", reach=[center + offset[bottom_gate]])
        rise(center + offset[bottom_gate], bar, level[nets[bottom_gate]])
        tap_xs[nets[bottom_gate]].append(center + offset[bottom_gate])
        tail_net = signal[1][2]
        pair.strap(range(0, pair_fingers + 1, 2), straps_p["tail"], reach=[center + offset[tail_net]])
        via2(center + offset[tail_net], straps_p["tail"])
        pair.drain_of = {signal[1][0]: drains(order, "A"), reference[1][0]: drains(order, "B")}
    for out in ("outp", "outn"):
        for side in ("A", "B"):
            for index in pairs[side].drain_of[out]:
                via1(pairs[side].stripes[index], straps_p[out])
        xs = [pairs[side].stripes[index] for side in "AB" for index in pairs[side].drain_of[out]] + [center + offset[out]]
        rect("Metal2", min(xs) - 0.25, straps_p[out] - 0.2, max(xs) + 0.25, straps_p[out] + 0.2)
        via2(center + offset[out], straps_p[out])

for x in (centers[0] - pitch + PAIR_GAP / 2, centers[-1] + pitch + left_edge):
    dummy = Mos(sum(size["w"] for size in size_a), size_a[0]["l"], pair_fingers, x, pair_y)
    dummy.short(pair_y - 0.5)
    ptap(dummy.x0, dummy.x1, pair_y - 1.6, pair_y - 0.9)
    rect("Metal1", dummy.x0 + 0.1, pair_y - 1.3, dummy.x1 - 0.1, pair_y - 0.4)

# The pairs sit more than 20 um above the rail (LU.b), so every slice boundary gets a tie.
for k in range(count + 1):
    x = centers[0] - pitch / 2 + k * pitch
    ptap(x - 0.3, x + 0.3, pair_y, pair_y + pair_finger)

for net, xs in tap_xs.items():
    bus("Metal4", min(xs), max(xs), level[net])
    label("Metal4", net, sum(xs) / len(xs), level[net])
for net in ("vinp", "vinn"):
    bus("Metal4", centers[0] + offset["inp"] - 0.5, centers[-1] + offset["inn"] + 0.5, level[net])
    label("Metal4", net, centers[middle], level[net])

# resistor row: loads on the slice centres, averaging between the slices, pitch step
rows = []  # (x, size, bottom net, top net)
for k, center in enumerate(centers):
    for out in ("outp", "outn"):
        rows.append((center + offset[out], loads[out], (k, out), "avdd"))
for (k, out), size in averaging.items():
    outer, inner = (k, k + 1) if k < middle else (k + 1, k)
    x = centers[k] + pitch / 2 + offset[out]
    rows.append((x, size, (outer, out), (inner, out)))

low_xs, high_xs, avdd_taps = {}, {}, []
for x, size, bottom, upper_end in rows:
    pads = sorted(resistor(size, x - size["w"] / 2, resistor_y).boxes("Metal1"), key=lambda box: box.bottom)
    rect("Metal1", x - 0.15, jumper_low[bottom[1]] - 0.2, x + 0.15, pads[0].top)
    via1(x, jumper_low[bottom[1]])
    low_xs.setdefault(bottom, []).append(x)
    if upper_end == "avdd":
        via_ys = grid(avdd_low + 0.4, avdd_high - 0.6, 0.5)
        rect("Metal1", x - 0.15, pads[-1].bottom, x + 0.15, via_ys[-1])
        for y in via_ys:
            via1(x, y)
        avdd_taps.append((bottom[0], x, 0.5))
    else:
        rect("Metal1", x - 0.15, pads[-1].bottom, x + 0.15, jumper_high[upper_end[1]] + 0.2)
        via1(x, jumper_high[upper_end[1]])
        high_xs.setdefault(upper_end, []).append(x)

for ends, y_of in ((low_xs, jumper_low), (high_xs, jumper_high)):
    for (k, out), xs in ends.items():
        line_x = centers[k] + offset[out]
        rect("Metal2", min(xs + [line_x]) - 0.25, y_of[out] - 0.2, max(xs + [line_x]) + 0.25, y_of[out] + 0.2)
        via2(line_x, y_of[out])

for side, center, k in ((-1, centers[0] - 2 * step, 0), (1, centers[-1] + 2 * step, count - 2)):
    for out in ("outp", "outn"):
        neighbour = averaging[(k, out)]
        x = center + offset[out]
        pads = sorted(resistor(neighbour, x - neighbour["w"] / 2, resistor_y).boxes("Metal1"), key=lambda box: box.bottom)
        strip = x + side * (neighbour["w"] / 2 + 0.4)
        rect("Metal1", strip - 0.15, pads[0].bottom, strip + 0.15, pads[-1].top)
        for pad in (pads[0], pads[-1]):
            rect("Metal1", min(pad.left, strip), pad.bottom, max(pad.right, strip), pad.top)
        rect("Metal1", x - 0.3, resistor_y - 2.2, x + 0.3, pads[0].top)
        ptap(x - 0.5, x + 0.5, resistor_y - 2.4, resistor_y - 1.6)

# AVDD: M2 to M5 under the loads' via columns, tied along their length to a TopMetal1 bus that reaches
# down over the resistor row, fed at both ends like the AVSS bus. It stays clear of the closure tracks above.
AVDD_THICK = 14.0
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    rect(name, first, avdd_low, last, avdd_high)
rect("TopMetal1", first, avdd_high - AVDD_THICK, last, avdd_high)
for name in ("Via2", "Via3", "Via4"):
    cuts(name, 0.19, grid(first + 0.5, last - 0.5, 1.0), [avdd_low + 0.5 + n for n in range(4)])
cuts("TopVia1", 0.42, grid(first + 0.8, last - 0.8, 1.0), [avdd_low + 0.7 + n for n in range(3)])
label("Metal2", "avdd", centers[middle], supply_y)

# crossed closure: each chain is split into two half meanders, one beside each end of the array
# The ends of the array are mirror images: closure 0 takes the outer columns and its middle node runs
# over the top on the outer track, closure 1 the inner columns and the inner track. Only the middle
# nodes cross the array. They swing in opposite senses, so their tracks are kept 8 um apart.
span = max(centers[middle] - top.dbbox().left, top.dbbox().right - centers[middle])
middle_track = [avdd_high + 3.0, avdd_high + 11.0]
pad_y = jumper_low["outn"] - 2.0
for row, (net0, net1, size) in enumerate(sorted(closures, key=lambda closure: slice_of[closure[0]][1], reverse=True)):
    if size["segments"] % 4:
        fail("each half of a closure needs an even segment count, so both its ends sit at its top")
    half = dict(size, segments=size["segments"] // 2)
    outline = layout.create_cell(half["model"], "SG13_dev", resistor_params(half)).dbbox()
    reach = span + CLOSURE_GAP + (1 - row) * (outline.width() + CLOSURE_GAP)
    middle_xs = []
    for side, net in ((-1, net0), (1, net1)):
        x = centers[middle] + side * reach - (outline.right if side < 0 else outline.left)
        meander = Placed(half["model"], resistor_params(half), x, pad_y + outline.bottom, pya.DTrans.M0)
        pads = meander.boxes("Metal1")
        nearest = max(box.top for box in pads)
        ends = sorted((box for box in pads if abs(box.top - nearest) < 0.001), key=lambda box: box.left)
        inner, outer = (ends[-1], ends[0]) if side < 0 else (ends[0], ends[-1])
        for pad in (inner, outer):
            via1(pad.center().x, pad.center().y)
            via2(pad.center().x, pad.center().y)

        # end of the chain to its output line
        k, out = slice_of[net]
        line_x, run_y = centers[k] + offset[out], jumper_low[out]
        line(inner.center().x, inner.center().y, run_y)
        via3(inner.center().x, run_y)
        rect("Metal4", min(inner.center().x, line_x) - 0.2, run_y - 0.2, max(inner.center().x, line_x) + 0.2, run_y + 0.2)
        via3(line_x, run_y)

        # middle of the chain up to its track
        line(outer.center().x, outer.center().y, middle_track[1 - row])
        via3(outer.center().x, middle_track[1 - row])
        middle_xs.append(outer.center().x)
    bus("Metal4", min(middle_xs), max(middle_xs), middle_track[1 - row])

# output lines and their labels
for k, center in enumerate(centers):
    for out in ("outp", "outn"):
        x = center + offset[out]
        stops = [straps_p[out], jumper_high[out] if (k, out) in high_xs else jumper_low[out]]
        line(x, min(stops), max(stops))
        label("Metal3", slice_nets[k][out], x, stops[-1])

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

# where each supply and foot net draws its current, for python3 -m vibfa.buses
feeds = {"avss": [(rail[0], "TopMetal1"), (rail[1], "TopMetal1")], "avdd": [(first, "TopMetal1"), (last, "TopMetal1")]}
nets = {"avss": {"probe": [centers[middle], AVSS_LOW + 0.1, "Metal1"], "feeds": feeds["avss"],
                 "taps": [[k, x, RAIL_TOP, "Metal1", share] for k, x, share in avss_taps]},
        "avdd": {"probe": [centers[middle], avdd_low + 0.1, "Metal2"], "feeds": feeds["avdd"],
                 "taps": [[k, x, avdd_low + 0.1, "Metal1", share] for k, x, share in avdd_taps]}}
for k in range(count):
    nets[f"foot{k}"] = {"probe": [foot_probes[2 * k][1], foot_rows[0], "Metal2"],
                        "feeds": [(x, "Metal1") for slice_k, x in foot_probes if slice_k == k],
                        "taps": [[k, x, foot_rows[0], "Metal1", share] for slice_k, x, share in foot_taps if slice_k == k]}
BUSES.write_text(json.dumps({"cell": top.name, "slices": count, "nets": nets}, indent=1) + "\n")
box = top.dbbox()
print(f"vibfa_preamp_array: {box.width():.1f} x {box.height():.1f} um, pitch {pitch:.2f} um, {GDS}")

# picture for the docs
view = pya.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LYP))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(str(PNG), 1600, int(1600 * box.height() / box.width()) + 40)
