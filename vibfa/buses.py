"""IR drop and current density of supply and foot nets, from the drawn metal.

Each net is taken from the GDS as KLayout connects it (Metal1 to TopMetal2
and their vias, from a probe point), and is modelled along x: every metal
level is a chain of resistors whose width at each x is the summed height of
the net's shapes there, and the via cuts join the levels where they stand.
That is exact for straight buses that carry their current lengthwise, which
is what the array's buses are. The feeds are held at 0 V, each tap draws its
share of its preamp's current, and the answer is the voltage at every tap
with the current density in every level and the current in every via cut.

Sheet and via resistances, their temperature coefficients and the DC limits
come from the SG13G2 Process Specification (sections on resistances, on
contact and via resistances and on maximum current densities). Typical takes
the target values at 27 C. Every other corner takes the maximum of the kit's
range, raised by the temperature coefficient where the corner is hotter than
27 C and never lowered for cold.

Each preamp's current at a corner comes from an operating point of the
schematic array, fed by vibfa_bias with 100 uA at mid-scale, unless it is
given as CORNER=MICROAMPS.

    python3 -m vibfa.buses GDS NETS.json CORNER[=SLICE_UA] [...]
"""

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# level, its GDS layer, and the via below it with its GDS layer
STACK = [("Metal1", (8, 0), None, None), ("Metal2", (10, 0), "Via1", (19, 0)), ("Metal3", (30, 0), "Via2", (29, 0)),
         ("Metal4", (50, 0), "Via3", (49, 0)), ("Metal5", (67, 0), "Via4", (66, 0)),
         ("TopMetal1", (126, 0), "TopVia1", (125, 0)), ("TopMetal2", (134, 0), "TopVia2", (133, 0))]
METALS = [metal for metal, *_ in STACK]

# mOhm/sq as (target, maximum), ppm/K
SHEET = {"Metal1": (110, 135, 3400), "Metal2": (88, 103, 3500), "Metal3": (88, 103, 3500), "Metal4": (88, 103, 3500),
         "Metal5": (88, 103, 3500), "TopMetal1": (18, 21, 3700), "TopMetal2": (11, 14.5, 3800)}
# Ohm a cut as (target, maximum)
VIA = {"Via1": (9, 20), "Via2": (9, 20), "Via3": (9, 20), "Via4": (9, 20), "TopVia1": (2.2, 4), "TopVia2": (1.1, 2.2)}
# DC limits at 105 C: mA/um of width, and mA a cut
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_CURRENT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# The line rule holds from these widths up; narrower lines have a fixed limit in mA instead.
WIDE = {"Metal1": 0.36, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3, "TopMetal1": 0.0, "TopMetal2": 0.0}
NARROW = {"Metal1": 0.36, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6}

CORNERS = {"typical": 27, "slow_cold": -20, "fast_hot": 85, "ff_lowv_hot": 85}
# transistor and resistor sections of the kit's libraries, and the supply
SECTIONS = {"typical": ("mos_tt", "res_typ", 1.2), "slow_cold": ("mos_ss", "res_wcs", 1.08),
            "fast_hot": ("mos_ff", "res_bcs", 1.32), "ff_lowv_hot": ("mos_ff", "res_bcs", 1.08)}
DBU = 0.001
# the array's own budget for any bus, worst tap against its feed
MAX_DROP_MV = 2.0
ROOT = Path(__file__).resolve().parent.parent
ARRAY_PORTS = ("vinp vinn " + " ".join(f"tap{k}" for k in range(17)) + " bias pd pdb "
               + " ".join(f"outp{k}" for k in range(17)) + " " + " ".join(f"outn{k}" for k in range(17)) + " avdd_array 0")


class BusError(Exception):
    pass


@dataclass
class Network:
    """A net as levels of boxes (x0, x1, height in um) and via cuts at x, all in um."""
    boxes: dict
    cuts: dict


def corner_values(corner):
    """Sheet resistance of each level in Ohm/sq and resistance of each via cut in Ohm."""
    if corner not in CORNERS:
        raise BusError(f"unknown corner {corner!r}")
    if corner == "typical":
        return ({metal: values[0] * 1e-3 for metal, values in SHEET.items()},
                {via: values[0] for via, values in VIA.items()})
    heat = max(0.0, CORNERS[corner] - 27)
    return ({metal: values[1] * 1e-3 * (1.0 + values[2] * 1e-6 * heat) for metal, values in SHEET.items()},
            {via: values[1] for via, values in VIA.items()})


def solve(network, taps, feeds, sheet, via_ohm):
    """Voltages at the taps (x, metal, amps) with the feeds (x, metal) at 0 V, and the densities.

    Returns (volts at each tap, {metal: worst mA/um}, {via: worst mA a cut}, {metal: worst mA in a narrow line}).
    """
    if not feeds:
        raise BusError("no feed")
    for x, metal, *_ in list(taps) + list(feeds):
        if metal not in METALS:
            raise BusError(f"unknown level {metal!r}")
    levels = len(METALS)
    points = sorted({round(x / DBU) for boxes in network.boxes.values() for x0, x1, height in boxes for x in (x0, x1)}
                    | {round(x / DBU) for cuts in network.cuts.values() for x in cuts}
                    | {round(x / DBU) for x, *_ in list(taps) + list(feeds)})
    points = np.array(points, dtype=np.int64)
    count = len(points)
    if count < 2:
        raise BusError("the net has no extent")

    # width of each level on each segment, and cuts at each point
    width = np.zeros((count - 1, levels))
    for metal, boxes in network.boxes.items():
        j = METALS.index(metal)
        change = np.zeros(count)
        for x0, x1, height in boxes:
            start, stop = np.searchsorted(points, [round(x0 / DBU), round(x1 / DBU)])
            change[start] += height
            change[stop] -= height
        width[:, j] = np.cumsum(change)[:-1]
    width[width < 1e-9] = 0.0
    length = np.diff(points) * DBU
    horizontal = np.zeros((count - 1, levels))
    for j, metal in enumerate(METALS):
        wide = width[:, j] > 0
        horizontal[wide, j] = width[wide, j] / (sheet[metal] * length[wide])
    cut_count = np.zeros((count, levels - 1))
    for via, cuts in network.cuts.items():
        j = [name for _, _, name, _ in STACK].index(via) - 1
        for x in cuts:
            cut_count[np.searchsorted(points, round(x / DBU)), j] += 1
    vertical = np.zeros((count, levels - 1))
    for j in range(levels - 1):
        vertical[:, j] = cut_count[:, j] / via_ohm[STACK[j + 1][2]]

    # connected parts; a part without a feed is held at 0 V, and may not carry a tap
    parent = list(range(count * levels))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for i, j in zip(*np.nonzero(horizontal)):
        parent[find(i * levels + j)] = find((i + 1) * levels + j)
    for i, j in zip(*np.nonzero(vertical)):
        parent[find(i * levels + j)] = find(i * levels + j + 1)

    def node(x, metal):
        return int(np.searchsorted(points, round(x / DBU))) * levels + METALS.index(metal)

    fed = {find(node(x, metal)) for x, metal in feeds}
    current = np.zeros(count * levels)
    for x, metal, amps in taps:
        if find(node(x, metal)) not in fed:
            raise BusError(f"the tap at x = {x:.3f} um on {metal} has no path to a feed")
        current[node(x, metal)] += amps
    fixed = np.array([find(n) not in fed for n in range(count * levels)])
    for x, metal in feeds:
        fixed[node(x, metal)] = True

    # block tridiagonal solve along x
    diagonal = np.zeros((count, levels, levels))
    for j in range(levels):
        diagonal[:-1, j, j] += horizontal[:, j]
        diagonal[1:, j, j] += horizontal[:, j]
    for j in range(levels - 1):
        diagonal[:, j, j] += vertical[:, j]
        diagonal[:, j + 1, j + 1] += vertical[:, j]
        diagonal[:, j, j + 1] -= vertical[:, j]
        diagonal[:, j + 1, j] -= vertical[:, j]
    upper = np.zeros((count, levels))
    upper[:-1] = -horizontal
    lower = np.zeros((count, levels))
    lower[1:] = -horizontal
    rhs = current.reshape(count, levels).copy()
    held = fixed.reshape(count, levels)
    diagonal[held] = 0.0
    for i, j in zip(*np.nonzero(held)):
        diagonal[i, j, j] = 1.0
    upper[held] = 0.0
    lower[held] = 0.0
    rhs[held] = 0.0
    forward_c = np.zeros((count, levels, levels))
    forward_d = np.zeros((count, levels))
    for i in range(count):
        block = diagonal[i].copy()
        given = rhs[i].copy()
        if i:
            block -= lower[i][:, None] * forward_c[i - 1]
            given -= lower[i] * forward_d[i - 1]
        forward_c[i] = np.linalg.solve(block, np.diag(upper[i]))
        forward_d[i] = np.linalg.solve(block, given)
    volts = np.zeros((count, levels))
    volts[-1] = forward_d[-1]
    for i in range(count - 2, -1, -1):
        volts[i] = forward_d[i] - forward_c[i] @ volts[i + 1]

    flow = np.abs(np.diff(volts, axis=0)) * horizontal
    density, narrow = {}, {}
    for j, metal in enumerate(METALS):
        wide = (width[:, j] > 0) & (width[:, j] >= WIDE[metal])
        if wide.any():
            density[metal] = float(np.max(flow[wide, j] / width[wide, j]) * 1e3)
        thin = (width[:, j] > 0) & (width[:, j] < WIDE[metal])
        if thin.any():
            narrow[metal] = float(np.max(flow[thin, j]) * 1e3)
    per_cut = {}
    for j in range(levels - 1):
        used = cut_count[:, j] > 0
        if used.any():
            step = np.abs(volts[used, j] - volts[used, j + 1]) * vertical[used, j] / cut_count[used, j]
            per_cut[STACK[j + 1][2]] = float(np.max(step) * 1e3)
    at_taps = [float(volts.reshape(-1)[node(x, metal)]) for x, metal, amps in taps]
    return at_taps, density, per_cut, narrow


def read_net(gds, probe):
    """The shapes of the net under probe (x, y, level) in the GDS's top cell, as a Network."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}
    below = None
    for metal, metal_layer, via, via_layer in STACK:
        made[metal] = netlist.make_layer(layout.layer(*metal_layer), metal)
        netlist.connect(made[metal])
        if via:
            made[via] = netlist.make_layer(layout.layer(*via_layer), via)
            netlist.connect(made[via])
            netlist.connect(below, made[via])
            netlist.connect(made[via], made[metal])
        below = made[metal]
    netlist.extract_netlist()
    x, y, metal = probe
    net = netlist.probe_net(made[metal], db.DPoint(x, y))
    if net is None:
        raise BusError(f"no {metal} at ({x}, {y})")
    boxes, cuts = {}, {}
    for level, _, via, _ in STACK:
        region = netlist.shapes_of_net(net, made[level], True).merged()
        found = [(box.left * DBU, box.right * DBU, box.height() * DBU)
                 for piece in region.decompose_trapezoids_to_region().each() for box in [piece.bbox()]]
        if found:
            boxes[level] = found
        if via:
            centres = [piece.bbox().center().x * DBU for piece in netlist.shapes_of_net(net, made[via], True).merged().each()]
            if centres:
                cuts[via] = centres
    return Network(boxes, cuts)


def slice_current(corner, slices, folder):
    """Mean current of one preamp's tails at a corner, from ngspice's operating point of the schematic."""
    mos, res, vdd = SECTIONS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ladder = "\n".join(f"Rseg{k} tap{k} tap{k + 1} 59" for k in range(16))
    deck = f"""* preamp array tail current at {corner}
.lib {models}/models/cornerMOSlv.lib {mos}
.lib {models}/models/cornerRES.lib {res}
.param vdd={vdd} dvdd={vdd}
.temp {CORNERS[corner]}
.include {ROOT}/spice/vibfa_preamp.sp
.include {ROOT}/spice/vibfa_preamp_array.sp
.include {ROOT}/spice/vibfa_bias.sp
Vavdd avdd 0 {{vdd}}
Varray avdd avdd_array 0
Vpd pd 0 0
Vpdb pdb 0 {{vdd}}
Vinp vinp 0 0.8
Vinn vinn 0 0.8
Vrefp tap16 0 1.0
Vrefn tap0 0 0.6
{ladder}
Ibias avdd ibias 100u
Xbias ibias pd pdb_bias bias bias_fold avdd 0 vibfa_bias
Xarray {ARRAY_PORTS} vibfa_preamp_array
.control
op
print i(Varray)
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = models / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc")))
    (folder / f"tails_{corner}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"tails_{corner}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"i\(varray\)\s*=\s*([-+0-9.eE]+)", run.stdout)
    if run.returncode or not found:
        raise BusError(f"the operating point at {corner} gave no array current (ngspice exit {run.returncode})")
    return float(found.group(1)) / slices


def report(gds, nets_file, slice_amps):
    """Worst tap drop, spread, densities and cut currents of every net at every corner."""
    described = json.loads(Path(nets_file).read_text())
    rows = []
    for name, net in described["nets"].items():
        network = read_net(gds, net["probe"])
        for corner, amps in slice_amps.items():
            sheet, via_ohm = corner_values(corner)
            taps = [(x, level, share * amps) for k, x, y, level, share in net["taps"]]
            feeds = [(x, level) for x, level in net["feeds"]]
            volts, density, per_cut, narrow = solve(network, taps, feeds, sheet, via_ohm)
            # A tap's own piece of metal (a stub or a stripe) runs across the bus and carries the tap's
            # current, which the model along x does not see, so it is held to the narrow-line limit.
            largest = max(taps, key=lambda tap: tap[2])
            rows.append({"net": name, "corner": corner, "worst_mv": max(volts) * 1e3, "spread_mv": (max(volts) - min(volts)) * 1e3,
                         "amps": sum(tap[2] for tap in taps), "density": density, "per_cut": per_cut, "narrow": narrow,
                         "tap": (largest[1], largest[2] * 1e3)})
    return rows


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m vibfa.buses GDS NETS.json CORNER=SLICE_UA [CORNER=SLICE_UA ...]", file=sys.stderr)
        return 2
    try:
        slices = json.loads(Path(argv[2]).read_text())["slices"]
        slice_amps = {}
        for item in argv[3:]:
            corner, given, value = item.partition("=")
            corner_values(corner)
            slice_amps[corner] = float(value) * 1e-6 if given else slice_current(corner, slices, Path(argv[1]).parent / "buses")
            print(f"{corner}: {slice_amps[corner] * 1e6:.1f} uA a preamp, {slice_amps[corner] * slices * 1e3:.2f} mA in all"
                  + (" (given)" if given else " (schematic operating point)"))
        rows = report(Path(argv[1]), Path(argv[2]), slice_amps)
    except (OSError, ValueError, KeyError, BusError, subprocess.TimeoutExpired) as error:
        print(f"vibfa.buses: {error}", file=sys.stderr)
        return 1

    # the foot nets are alike, so each corner prints the worst of them
    shown = {}
    for row in rows:
        key = ("foot" if row["net"].startswith("foot") else row["net"], row["corner"])
        if key not in shown or row["worst_mv"] > shown[key]["worst_mv"]:
            shown[key] = dict(row, net=key[0])
    print(f"{'net':6} {'corner':12} {'mA':>6} {'worst mV':>9} {'spread mV':>10}")
    for row in shown.values():
        print(f"{row['net']:6} {row['corner']:12} {row['amps'] * 1e3:6.2f} {row['worst_mv']:9.3f} {row['spread_mv']:10.3f}")
        levels = ", ".join(f"{metal} {value:.3f} ({DENSITY[metal]:g})" for metal, value in row["density"].items() if value >= 5e-4)
        print(f"       wide lines, mA/um (limit): {levels}")
        if any(value >= 5e-4 for value in row["narrow"].values()):
            lines = ", ".join(f"{metal} {value:.3f} ({NARROW[metal]:g})" for metal, value in row["narrow"].items() if value >= 5e-4)
            print(f"       narrow lines, mA (limit): {lines}")
        level, milliamps = row["tap"]
        print(f"       largest tap, mA (narrow limit): {level} {milliamps:.3f} ({NARROW.get(level, DENSITY.get(level)):g})")
        vias = ", ".join(f"{via} {value:.3f} ({CUT_CURRENT[via]:g})" for via, value in row["per_cut"].items())
        print(f"       vias, mA a cut (limit): {vias}")
    over = [row for row in rows if any(value > DENSITY[metal] for metal, value in row["density"].items())
            or any(value > NARROW[metal] for metal, value in row["narrow"].items())
            or row["tap"][1] > NARROW.get(row["tap"][0], DENSITY.get(row["tap"][0]))
            or any(value > CUT_CURRENT[via] for via, value in row["per_cut"].items())]
    for row in over:
        print(f"over the kit's current limit: {row['net']} at {row['corner']}")
    dropped = [row for row in shown.values() if row["worst_mv"] > MAX_DROP_MV]
    for row in dropped:
        print(f"over the {MAX_DROP_MV:g} mV drop budget: {row['net']} at {row['corner']}")
    return 1 if over or dropped else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
