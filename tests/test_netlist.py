import sys
from pathlib import Path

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
