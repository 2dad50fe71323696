"""The macro's active power: the sum of the two decks, the comparator words and the logic deck."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibfa import power  # noqa: E402
from vibfa.measure import MeasureError  # noqa: E402

ANALOG_LOG = """
avdd_mw             =  1.38367e+01
dvdd_mw             =  2.17745e-01
reference_mw        =  1.66619e-01
ibias_mw            =  4.79798e-02
total_mw            =  1.42691e+01
"""
LOGIC_LOG = "logic_mw            =  8.0e-01\ncode_volts          =  2.4\n"


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")


def test_total_adds_the_logic():
    found = power.power_figures(ANALOG_LOG, LOGIC_LOG)
    assert found["analog_mw"] == pytest.approx(14.2691, abs=1e-4)
    assert found["logic_mw"] == pytest.approx(0.8)
    assert found["total_mw"] == pytest.approx(15.0691, abs=1e-4)


def test_analog_deck_total_is_not_taken():
    # The analog deck's own total leaves the logic out, so the sum is rebuilt from its parts.
    found = power.power_figures(ANALOG_LOG.replace("1.42691e+01", "9.0"), LOGIC_LOG)
    assert found["total_mw"] == pytest.approx(15.0691, abs=1e-4)


def test_missing_logic_figure_fails():
    with pytest.raises(MeasureError, match="logic_mw"):
        power.power_figures(ANALOG_LOG, "logic_a = 1e-3\ncode_volts = 2.4\n")


def test_encoder_held_in_reset_fails():
    with pytest.raises(MeasureError, match="reset"):
        power.power_figures(ANALOG_LOG, LOGIC_LOG.replace("2.4", "0.02"))


def test_missing_code_figure_fails():
    with pytest.raises(MeasureError, match="code_volts"):
        power.power_figures(ANALOG_LOG, "logic_mw = 0.8\n")


def test_missing_analog_figure_fails():
    with pytest.raises(MeasureError, match="reference_mw"):
        power.power_figures(ANALOG_LOG.replace("reference_mw", "refs_mw"), LOGIC_LOG)


@pytest.mark.parametrize("log", ["logic_mw = 0\ncode_volts = 2.4\n", "logic_mw = -0.8\ncode_volts = 2.4\n",
                                 "logic_mw = nan\ncode_volts = 2.4\n"])
def test_logic_drawing_nothing_fails(log):
    with pytest.raises(MeasureError):
        power.power_figures(ANALOG_LOG, log)


def test_words_are_seeded():
    assert power.words_text() == power.words_text()
    assert power.words_text(2) != power.words_text()


def test_committed_words_match_their_generator():
    assert (ROOT / "benches" / "comparator_words.inc").read_text() == power.words_text()


def test_words_drive_every_comparator_output():
    text = power.words_text()
    sources = re.findall(r"^Vword_(\w+) (\w+)_src 0 PWL\((.*)\)$", text, re.MULTILINE)
    assert [name for name, _, _ in sources] == power.WORD_NODES
    for name, node, points in sources:
        assert node == name
        values = re.findall(r"\{(\d)\*dvdd\}", points)
        assert len(values) == 1 + 2 * len(power.WORD_CHANGES_NS)
        # each change is a 50 ps edge from the level held before it
        assert all(values[i] == values[i + 1] for i in range(0, len(values) - 1, 2))
    changes = [values for _, _, points in sources for values in [re.findall(r"\{(\d)\*dvdd\}", points)]]
    toggles = sum(a != b for values in changes for a, b in zip(values[1::2], values[2::2]))
    assert 0.3 < toggles / (len(changes) * len(power.WORD_CHANGES_NS)) < 0.7


def instance_nodes(deck, name):
    text = deck.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:-1]


# The logic deck connects the routed subcircuit in the port order that make logic-netlist gives it.
def test_logic_deck_follows_the_port_order():
    nodes = instance_nodes(ROOT / "benches" / "logic_power.sp", "Xlogic")
    expected = (["clk", "pd", "cal"] + [f"fine{j}" for j in range(12)] + [f"coarse{k}" for k in range(1, 6)]
                + [f"code{b}" for b in range(6)] + ["valid", "calmode"] + [f"trim{i}" for i in range(119)]
                + ["supply", "0"])
    assert nodes == expected
    make = (ROOT / "Makefile").read_text()
    assert "clk pd cal fine coarse code valid calmode trim" in make


# ngspice takes a node on an instance line of about 100 nodes for a parameter of the same name.
def test_logic_deck_nodes_are_not_parameters():
    deck = ROOT / "benches" / "logic_power.sp"
    parameters = set()
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            parameters |= {word.split("=")[0] for word in line.split()[1:]}
    parameters |= {"vdd", "dvdd"}
    assert not parameters & set(instance_nodes(deck, "Xlogic"))
