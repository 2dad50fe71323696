"""The routed logic as a transistor subcircuit: vibfa.routed on a small routed netlist."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routed"
sys.path.insert(0, str(ROOT))

from vibfa import routed  # noqa: E402
from vibfa.routed import RoutedError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def written(verilog=None, spef=None, order=("clk", "d", "q")):
    return routed.write_subcircuit(verilog if verilog is not None else case("tiny.v"),
                                   spef if spef is not None else case("tiny_spef.txt"),
                                   case("cells.spice"), list(order), "CELLS")


def lines_of(text, first):
    return [line.split() for line in text.splitlines() if line.startswith(first)]


def test_cells_nets_and_capacitance():
    text, count, total = written()
    assert count == 4
    assert total == pytest.approx(8e-15)
    assert ".subckt tiny clk d0 d1 q0 q1 vdd vss" in text.splitlines()
    instances = {words[0]: words[1:] for words in lines_of(text, "X")}
    # The kit's pin order, Y before A, and the supplies last
    assert instances["X_1_"] == ["stage_a", "d0", "vdd", "vss", "sg13g2_inv_1"]
    assert instances["Xu_2"] == ["q0", "stage_a", "vdd", "vss", "sg13g2_inv_1"]
    assert instances["X_3_"] == ["q1", "d1", "vdd", "vss", "sg13g2_buf_1"]
    caps = {words[1]: float(words[3]) for words in lines_of(text, "Cw_")}
    assert caps == pytest.approx({"clk": 1e-15, "d0": 0.5e-15, "d1": 1.5e-15, "q0": 3e-15, "stage_a": 2e-15})
    assert all(words[2] == "vss" for words in lines_of(text, "Cw_"))


def test_ports_in_the_order_given():
    text, _, _ = written(order=("q", "clk", "d"))
    assert ".subckt tiny q0 q1 clk d0 d1 vdd vss" in text.splitlines()


def test_other_ports_fail():
    with pytest.raises(RoutedError, match="ports"):
        written(order=("clk", "d"))


def test_open_output_gets_its_own_node():
    text, _, _ = written()
    load = dict((words[0], words[1:]) for words in lines_of(text, "X"))["Xclkload0"]
    assert load[:2] == ["clkload0_Y_open", "clk"]


def test_open_input_fails():
    verilog = case("tiny.v").replace(" sg13g2_inv_1 clkload0 (.A(clk));", " sg13g2_inv_1 clkload0 (.Y(q[1]));")
    with pytest.raises(RoutedError, match="input A"):
        written(verilog)


def test_net_without_capacitance_fails():
    spef = case("tiny_spef.txt").replace("*D_NET *1 0.002\n*CONN\n*I *7:Y O *D sg13g2_inv_1\n*END\n", "")
    with pytest.raises(RoutedError, match="no extracted capacitance"):
        written(spef=spef)


def test_unknown_cell_fails():
    with pytest.raises(RoutedError, match="sg13g2_buf_2"):
        written(case("tiny.v").replace("sg13g2_buf_1 _3_", "sg13g2_buf_2 _3_"))


def test_assign_fails():
    verilog = case("tiny.v").replace("endmodule", " assign q[1] = d[1];\nendmodule")
    with pytest.raises(RoutedError, match="assign"):
        written(verilog)


def test_cut_netlist_fails():
    with pytest.raises(RoutedError, match="endmodule"):
        written(case("tiny.v").replace("endmodule", ""))


def test_garbled_verilog_fails():
    with pytest.raises(RoutedError, match="unreadable"):
        written(case("tiny.v").replace(".A(d[0])", ".A(d[0]) #"))


def test_missing_unit_fails():
    with pytest.raises(RoutedError, match="unit"):
        written(spef=case("tiny_spef.txt").replace("*C_UNIT 1 PF\n", ""))


def test_garbled_capacitance_fails():
    with pytest.raises(RoutedError, match="capacitance"):
        written(spef=case("tiny_spef.txt").replace("*D_NET *4 0.0015", "*D_NET *4 1.5f"))


def test_colliding_names_fail():
    verilog = case("tiny.v").replace("wire net1;", "wire stage_a;").replace(
        "(.A(d[1]),\n    .X(q[1]))", "(.A(stage_a),\n    .X(q[1]))")
    with pytest.raises(RoutedError, match="both become stage_a"):
        written(verilog)
