import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibfa import buses  # noqa: E402
from vibfa.buses import BusError, Network  # noqa: E402

SHEET = {metal: 0.1 for metal in buses.METALS}
VIA = {via: 10.0 for via in buses.VIA}


def strip_with_taps(order=1):
    """100 um of 1 um Metal2 at 0.1 Ohm/sq, fed at both ends, with ten 1 mA taps 10 um apart."""
    network = Network({"Metal2": [(0.0, 100.0, 1.0)]}, {})
    taps = [(5.0 + 10 * n, "Metal2", 1e-3) for n in range(10)][::order]
    return network, taps, [(0.0, "Metal2"), (100.0, "Metal2")]


@pytest.mark.parametrize("order", [1, -1])
def test_distributed_load_fed_at_both_ends(order):
    # Each half carries 5, 4, 3, 2 and 1 mA over 5, 10, 10, 10 and 10 um at 0.1 Ohm/um:
    # 2.5 + 4 + 3 + 2 + 1 = 12.5 mV at the two middle taps.
    network, taps, feeds = strip_with_taps(order)
    volts, density, per_cut, narrow = buses.solve(network, taps, feeds, SHEET, VIA)
    assert max(volts) == pytest.approx(12.5e-3, rel=1e-9)
    assert min(volts) == pytest.approx(2.5e-3, rel=1e-9)
    assert density["Metal2"] == pytest.approx(5.0, rel=1e-9)
    assert per_cut == {} and narrow == {}


def test_stacked_levels_through_cuts():
    # 10 um of Metal2 over 10 um of Metal3, both 2 um wide (0.5 Ohm each), tied by four Via2
    # cuts at each end, fed on Metal3 at x = 0, with 1 mA drawn from Metal2 at x = 10.
    network = Network({"Metal2": [(0.0, 10.0, 2.0)], "Metal3": [(0.0, 10.0, 2.0)]},
                      {"Via2": [0.0] * 4 + [10.0] * 4})
    volts, density, per_cut, narrow = buses.solve(network, [(10.0, "Metal2", 1e-3)], [(0.0, "Metal3")], SHEET, VIA)
    # The cuts give 2.5 Ohm at each end. From the tap, Metal2 runs 0.5 Ohm to the cuts at x = 0
    # and then 2.5 Ohm up; in parallel the cuts at x = 10 give 2.5 Ohm up and Metal3 0.5 Ohm back:
    # both branches are 3 Ohm, so 1.5 Ohm in all and 0.5 mA in each cut group.
    assert volts[0] == pytest.approx(1.5e-3, rel=1e-9)
    assert per_cut["Via2"] == pytest.approx(0.125, rel=1e-9)


def test_tap_off_the_metal_is_refused():
    network, taps, feeds = strip_with_taps()
    with pytest.raises(BusError, match="no path to a feed"):
        buses.solve(network, taps + [(150.0, "Metal2", 1e-3)], feeds, SHEET, VIA)


def test_tap_on_a_level_without_metal_is_refused():
    network, taps, feeds = strip_with_taps()
    with pytest.raises(BusError, match="no path to a feed"):
        buses.solve(network, [(50.0, "Metal3", 1e-3)], feeds, SHEET, VIA)


def test_no_feed_is_refused():
    network, taps, feeds = strip_with_taps()
    with pytest.raises(BusError, match="no feed"):
        buses.solve(network, taps, [], SHEET, VIA)


def test_unknown_corner_is_refused():
    with pytest.raises(BusError, match="unknown corner"):
        buses.corner_values("nokit_corner")


def test_corner_values_follow_the_kit():
    sheet, via = buses.corner_values("typical")
    assert sheet["Metal2"] == pytest.approx(0.088) and via["Via1"] == 9
    sheet, via = buses.corner_values("fast_hot")
    assert sheet["Metal2"] == pytest.approx(0.103 * (1 + 3500e-6 * 58)) and via["Via1"] == 20
    sheet, via = buses.corner_values("slow_cold")
    assert sheet["TopMetal1"] == pytest.approx(0.021)
