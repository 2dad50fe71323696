"""The logic benches' runner: reading their output, and failing when it can't."""

from pathlib import Path

import pytest

from vibfa import logic, model
from vibfa.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def output(name):
    return (CASES / name).read_text()


def test_bench_good():
    assert logic.bench_figures(output("bench_good.log")) == {"checks": 3090, "failures": 0, "codes_covered": 64}


def test_bench_failures_are_counted():
    found = logic.bench_figures(output("bench_failures.log"))
    assert found["failures"] == 12
    assert found["codes_covered"] == 64


@pytest.mark.parametrize("name", ["bench_missing.log", "bench_garbled.log", "bench_fatal.log"])
def test_bench_bad_output(name):
    with pytest.raises(MeasureError):
        logic.bench_figures(output(name))


def test_figure_printed_twice():
    with pytest.raises(MeasureError, match="twice"):
        logic.bench_figures(output("bench_good.log") + "failures = 0\n")


def test_fatal_fails_the_run():
    with pytest.raises(MeasureError, match="error"):
        model.check_run(output("bench_fatal.log"), 0, "vibfa_logic_tb")


def test_exit_status_fails_the_run():
    with pytest.raises(MeasureError, match="status 1"):
        model.check_run(output("bench_good.log"), 1, "vibfa_logic_tb")


def test_reset_good():
    assert logic.reset_figures(output("reset_good.log")) == {"samples": 169, "unknown_outputs": 0}


def test_reset_unknown_outputs_are_counted():
    assert logic.reset_figures(output("reset_unknown.log"))["unknown_outputs"] == 2


def test_reset_missing():
    with pytest.raises(MeasureError, match="unknown_outputs"):
        logic.reset_figures(output("reset_missing.log"))


# With no sources iverilog fails, and so must the command.
def test_runner_exits_non_zero_without_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["vibfa.logic", "reset"])
    with pytest.raises(SystemExit) as exit_info:
        logic.main()
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err
    assert "unknown_outputs" not in captured.out


# The logic top with its calibration
def test_bench_with_calibration():
    text = output("bench_calibration.log")
    assert logic.bench_figures(text) == {"checks": 44936, "failures": 0, "codes_covered": 64}
    notes = logic.bench_notes(text)
    assert sum(line.startswith("calibration:") for line in notes) == 16
    assert "calibration: 255 trims checked" in notes
    assert not [line for line in notes if line.startswith("FAIL")]


def test_bench_keep_sense_fault_is_counted():
    text = output("bench_keep_sense.log")
    assert logic.bench_figures(text)["failures"] == 507
    notes = logic.bench_notes(text)
    assert sum(line.startswith("FAIL") for line in notes) == 10
    assert "calibration: offsets at the ends and near zero, worst trim error 127 steps" in notes


def test_reset_with_calibration():
    assert logic.reset_figures(output("reset_calibration.log")) == {"samples": 1667, "unknown_outputs": 0}


# CODE, VALID, CALMODE and 119 trim bits can each be unknown, and no more.
def test_reset_counts_every_output():
    assert logic.OUTPUTS == 127
    assert logic.reset_figures(output("reset_all_unknown.log"))["unknown_outputs"] == 127
    with pytest.raises(MeasureError, match="128 unknown outputs of 127"):
        logic.reset_figures(output("reset_too_many.log"))
