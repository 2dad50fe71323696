import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"
sys.path.insert(0, str(ROOT))

from vibfa import netlist  # noqa: E402
from vibfa.netlist import NetlistError  # noqa: E402


def reduced(text=None):
    text = text if text is not None else (CASES / "fingers.spice").read_text()
    out, before, after = netlist.merge_netlist(text)
    devices = {}
    capacitors = {}
    for line in out.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_lv_nmos" in tokens:
            params = dict(token.split("=") for token in tokens[6:])
            devices[tuple(tokens[1:5]) + (params["l"],)] = params
        elif tokens and tokens[0].startswith("Cw"):
            capacitors[tuple(tokens[1:3])] = float(tokens[3])
    return devices, capacitors, before, after


def test_fingers_merge_with_swapped_drain():
    devices, _, before, after = reduced()
    assert (before, after) == (5, 3)
    pair = devices[("outn", "inp", "tail", "avss", "0.5u")]
    assert (pair["w"], pair["ng"], pair["m"]) == ("10u", "1", "2")
    # X1 is written source first, so its as belongs to the drain side
    assert float(pair["ad"]) == pytest.approx(2e-12)
    assert float(pair["as"]) == pytest.approx(3e-12)
    assert float(pair["ps"]) == pytest.approx(14e-6)


def test_mean_geometry_of_unequal_fingers():
    text = (CASES / "fingers.spice").read_text().replace("X2 outp inn tail avss sg13_lv_nmos ad=2p", "X2 outp inn tail avss sg13_lv_nmos ad=4p")
    text = text.replace("X4 outp inn tail avss sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=1u",
                        "X4 outp inn tail avss sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=0.5u")
    devices, _, _, _ = reduced(text)
    pair = devices[("outp", "inn", "tail", "avss", "0.5u")]
    assert pair["m"] == "2"
    assert float(pair["ad"]) == pytest.approx(3e-12)


def test_other_length_stays_apart_and_dummy_goes():
    devices, _, _, _ = reduced()
    assert "m" not in devices[("outp", "inn", "tail", "avss", "1u")]
    assert not any(key[:3] == ("avss", "avss", "avss") for key in devices)


def test_floating_net_star_mesh():
    _, capacitors, _, _ = reduced()
    assert not any("float1" in pair for pair in capacitors)
    # 2 fF drawn plus 4 fF in series with 4 fF
    assert capacitors[("outn", "outp")] == pytest.approx(4e-15)


def test_small_coupling_kept_and_parallel_summed():
    _, capacitors, _, _ = reduced()
    assert capacitors[("inn", "inp")] == pytest.approx(0.1e-15)
    assert capacitors[("avss", "outp")] == pytest.approx(6e-15)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" w=10u l=1u", " l=1u"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("l=1u pre_layout=0", "l=1u m=2 pre_layout=0"),
    lambda text: text.replace("Cw3 inp inn 0.1f", "Cw3 inp inn 0.1q"),
    lambda text: text.replace("X0 outn inp", "+ X0 outn inp", 1).replace("* two-finger", "two-finger"),
])
def test_garbled_netlist_fails(edit):
    text = edit((CASES / "fingers.spice").read_text())
    with pytest.raises(NetlistError):
        netlist.merge_netlist(text)


def test_missing_file_fails(tmp_path):
    assert netlist.main(["netlist", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


# The drawn array against Magic's netlist

EXTRACTED = ROOT / "build" / "extracted" / "vibfa_preamp_array.spice"
MERGED = ROOT / "build" / "merged" / "vibfa_preamp_array.spice"


def array_text(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extracted writes it")
    return path.read_text()


def read_circuit(text):
    """Devices' total width and junction geometry by terminals, capacitors, resistors and ports.

    A device's key holds its model, its drain and source in either order, gate,
    bulk and length. Dummies with drain, gate and source on one net are left out.
    """
    devices, capacitors, resistors, ports, wired = {}, {}, [], set(), set()
    for line in netlist.join_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            ports = set(tokens[2:])
        elif head[0] == "c":
            pair = tuple(sorted(tokens[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + netlist.parse_value(tokens[3])
        elif head.startswith("rfloat"):
            continue
        elif head[0] in "xr":
            fields = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            model, nets = fields[-1], fields[:-1]
            wired.update(nets)
            if model not in netlist.MOS_MODELS:
                resistors.append((model, tuple(nets), tuple(sorted(params.items()))))
                continue
            drain, gate, source, bulk = nets
            if drain == gate == source:
                continue
            key = (model, tuple(sorted((drain, source))), gate, bulk, netlist.parse_value(params["l"]))
            count = float(params.get("m", "1"))
            total = devices.setdefault(key, {"w": 0.0, "area": 0.0, "perimeter": 0.0})
            total["w"] += count * netlist.parse_value(params["w"])
            total["area"] += count * (netlist.parse_value(params["ad"]) + netlist.parse_value(params["as"]))
            total["perimeter"] += count * (netlist.parse_value(params["pd"]) + netlist.parse_value(params["ps"]))
    return devices, capacitors, resistors, ports | wired


def net_capacitance(capacitors, kept):
    """Total capacitance of each kept net, with every other net left floating.

    The capacitance matrix is reduced onto the kept nets (Kron reduction), so a
    floating piece of metal counts as the series path it is.
    """
    nets = sorted({net for pair in capacitors for net in pair})
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for (first, second), value in capacitors.items():
        if first == second:
            continue
        a, b = index[first], index[second]
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    keep = np.array([net in kept or net == "0" for net in nets])
    reduced = matrix[np.ix_(keep, keep)]
    if not keep.all():
        coupling = matrix[np.ix_(keep, ~keep)]
        reduced = reduced - coupling @ np.linalg.pinv(matrix[np.ix_(~keep, ~keep)]) @ coupling.T
    return {net: total for net, total in zip(np.array(nets)[keep], np.diag(reduced)) if net != "0"}


def differences(magic_text, merged_text, tolerance=0.01):
    """Where the reduced netlist departs from Magic's by more than tolerance."""
    magic, magic_caps, magic_resistors, magic_nets = read_circuit(magic_text)
    merged, merged_caps, merged_resistors, merged_nets = read_circuit(merged_text)
    found = []
    for key in sorted(set(magic) | set(merged), key=str):
        if key not in merged or key not in magic:
            found.append(f"device {key} only in {'Magic' if key in magic else 'reduced'} netlist")
            continue
        for name in ("w", "area", "perimeter"):
            if abs(merged[key][name] - magic[key][name]) > tolerance * magic[key][name]:
                found.append(f"device {key}: {name} {merged[key][name]:.4g} against {magic[key][name]:.4g}")
    if sorted(magic_resistors) != sorted(merged_resistors):
        found.append("resistors differ")
    before = net_capacitance(magic_caps, magic_nets)
    after = net_capacitance(merged_caps, merged_nets)
    for net in sorted(set(before) | set(after)):
        first, second = before.get(net, 0.0), after.get(net, 0.0)
        if abs(second - first) > tolerance * max(first, second):
            found.append(f"net {net}: {second * 1e15:.3f} fF against {first * 1e15:.3f} fF")
    return found


def test_reduced_array_keeps_widths_and_capacitance():
    magic, merged = array_text(EXTRACTED), array_text(MERGED)
    assert differences(magic, merged) == []
    devices, capacitors, _, _ = read_circuit(merged)
    assert len(devices) > 50 and len(capacitors) > 1000


def test_reduced_array_is_what_the_reduction_gives_now():
    text, _, _ = netlist.merge_netlist(array_text(EXTRACTED))
    assert array_text(MERGED).split("\n", 1)[1] == text


def test_floating_metal_counts_in_series():
    # 4 fF from outp and from outn to a floating piece give each 2 fF more
    devices, capacitors, _, nets = read_circuit((CASES / "fingers.spice").read_text())
    totals = net_capacitance(capacitors, nets)
    assert "float1" not in totals
    assert totals["outp"] == pytest.approx((2 + 2 + 5 + 1) * 1e-15)
    assert totals["outn"] == pytest.approx((2 + 2) * 1e-15)
    assert devices[("sg13_lv_nmos", ("outn", "tail"), "inp", "avss", 0.5e-6)]["w"] == pytest.approx(20e-6)


@pytest.mark.parametrize("count", ["3", "5"])
def test_array_check_catches_a_lost_or_added_finger(count):
    magic, merged = array_text(EXTRACTED), array_text(MERGED)
    found = differences(magic, merged.replace(" m=4 ", f" m={count} ", 1))
    assert [entry.split(": ")[1].split()[0] for entry in found] == ["w", "area", "perimeter"]
    assert len({entry.split(": ")[0] for entry in found}) == 1


def test_array_check_catches_a_lost_capacitor():
    magic, merged = array_text(EXTRACTED), array_text(MERGED)
    lines = merged.splitlines()
    # the largest capacitor between two nets that are not supplies
    signal = [line for line in lines if line.startswith("Cw") and not {"avss", "avdd"} & set(line.split()[1:3])]
    largest = max(signal, key=lambda line: netlist.parse_value(line.split()[3]))
    found = differences(magic, "\n".join(line for line in lines if line != largest) + "\n")
    assert sorted(entry.split(":")[0] for entry in found) == sorted(f"net {net}" for net in largest.split()[1:3])


def test_array_check_catches_swapped_nets():
    magic, merged = array_text(EXTRACTED), array_text(MERGED)
    line = next(line for line in merged.splitlines() if " m=4 " in line and "sg13_lv_nmos" in line)
    fields = line.split()
    fields[2], fields[3] = fields[3], fields[2]
    found = differences(magic, merged.replace(line, " ".join(fields), 1))
    assert any("only in Magic" in entry for entry in found) and any("only in reduced" in entry for entry in found)
