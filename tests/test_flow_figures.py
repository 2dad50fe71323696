import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

PORTS = [f"code[{bit}]" for bit in range(6)] + ["valid"]


def check(port, arrival, launch=2.5e-9, edge="fall"):
    return {"source_clock_edge": edge, "data_arrival_time": arrival,
            "source_clock_path": [{"pin": "clk", "arrival": launch}],
            "source_path": [{"pin": "q"}, {"pin": port}]}


def test_port_delays_from_the_falling_edge():
    report = {"checks": [check(port, 2.5e-9 + (index + 1) * 1e-10) for index, port in enumerate(PORTS)]}
    found = figures.port_delays(report, "case")
    assert found["code[0]"] == pytest.approx(0.1)
    assert found["valid"] == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_port_delays_in_either_order(order):
    report = {"checks": [check(port, 3e-9 + index * 1e-11) for index, port in enumerate(PORTS)][::order]}
    found = figures.port_delays(report, "case")
    assert max(found[port] for port in PORTS[:6]) == pytest.approx(0.55)


def test_missing_port_fails():
    report = {"checks": [check(port, 3e-9) for port in PORTS[:-1]]}
    with pytest.raises(SystemExit):
        figures.port_delays(report, "case")


def test_rising_launch_fails():
    report = {"checks": [check(port, 3e-9, edge="rise") for port in PORTS]}
    with pytest.raises(SystemExit):
        figures.port_delays(report, "case")


def test_garbled_path_fails():
    report = {"checks": [{"source_clock_edge": "fall"}]}
    with pytest.raises(SystemExit):
        figures.port_delays(report, "case")
