import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from vibfa import measure, model  # noqa: E402
from vibfa.measure import MeasureError  # noqa: E402




# Static transfer as intervals


def test_interval_linearity_ideal():
    edges = np.concatenate([[-0.5], np.arange(1.0, 64.0), [64.5]])
    figures = measure.interval_linearity(edges, np.arange(64))
    assert figures["codes_present"] == 64
    assert figures["order_breaks"] == 0
    assert figures["max_dnl_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_interval_linearity_wide_code():
    # code 10 twice as wide as the others: DNL near +1 there
    edges = np.concatenate([[-0.5], np.arange(1.0, 11.0), np.arange(12.0, 65.0), [65.5]])
    figures = measure.interval_linearity(edges, np.arange(64))
    assert figures["max_dnl_lsb"] == pytest.approx(1.0 - 1 / 62, abs=0.02)


def test_interval_linearity_missing_code():
    edges = np.concatenate([[-0.5], np.arange(1.0, 64.0), [64.5]])
    codes = np.arange(64)
    codes[20] = 21
    figures = measure.interval_linearity(edges, codes)
    assert figures["codes_present"] == 63
    assert figures["missing_codes_count"] == 1
    assert figures["max_dnl_lsb"] >= 0.99


def test_interval_linearity_order_break():
    edges = np.concatenate([[-0.5], np.arange(1.0, 64.0), [64.5]])
    codes = np.arange(64)
    codes[[30, 31]] = codes[[31, 30]]
    assert measure.interval_linearity(edges, codes)["order_breaks"] == 1


def test_interval_linearity_garbled():
    edges = np.concatenate([[-0.5], np.arange(1.0, 64.0), [64.5]])
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(MeasureError):
        measure.interval_linearity(edges, np.arange(64))
    with pytest.raises(MeasureError):
        measure.interval_linearity(edges[:40], np.arange(39))


# Decision points and records


def test_decision_points_ideal_and_offset():
    params = model.ideal_parameters()
    none = np.zeros((model.CHANNELS, model.MAX_CROSSINGS))
    points = model.decision_points(params.x, params.transfer, np.zeros(model.CHANNELS), none)
    inside = np.sort(points[(points > -0.5) & (points < 64.5)])
    expected = np.sort(np.concatenate([np.arange(0, 65), 12 * np.arange(1, 6)]))
    assert np.allclose(inside, expected, atol=1e-3)

    # a positive offset on fine comparator 0 moves its upward crossing at x = 0 down
    offsets = np.zeros(model.CHANNELS)
    offsets[0] = 0.003
    moved = model.decision_points(params.x, params.transfer, offsets, none)
    near_zero = moved[np.abs(moved) < 0.5]
    assert len(near_zero) == 1 and near_zero[0] < -0.1

    # a shift moves only its own crossing, by its own amount
    shifts = none.copy()
    shifts[0, 1] = 0.25
    moved = model.decision_points(params.x, params.transfer, np.zeros(model.CHANNELS), shifts)
    assert np.any(np.isclose(moved, 12.25, atol=1e-3))
    assert np.any(np.isclose(moved, 0.0, atol=1e-3))


def test_read_code_lines(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1 2\n3 4\n")
    rows = model.read_code_lines(path, [3, 2])
    assert list(rows[1]) == [3, 4]
    with pytest.raises(MeasureError):
        model.read_code_lines(path, [3, 3])
    with pytest.raises(MeasureError):
        model.read_code_lines(path, [3])
    path.write_text("0 1 x\n3 4\n")
    with pytest.raises(MeasureError):
        model.read_code_lines(path, [3, 2])


def wake_table(tmp_path, delay, tau, glitch=False, final=1.0):
    time = np.arange(0, 200e-9, 0.2e-9)
    release = 20e-9
    pd = np.where(time < release, 1.2, 0.0)
    elapsed = np.clip(time - release - delay, 0, None)
    share = np.where(time > release + delay, 1 - np.exp(-elapsed / tau), 0.0) * final
    if glitch:
        share[(time > release) & (time < release + 0.5e-9)] = 0.3
    names = ["time", "v(pd)"] + [f"v(finep{j})" for j in range(12)] + [f"v(finen{j})" for j in range(12)]
    columns = [time, pd] + [0.8 + 0.01 * share] * 12 + [np.full_like(time, 0.8)] * 12
    path = tmp_path / "wake.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                      for row in np.array(columns).T) + "\n")
    return measure.read_table(path)


def test_wake_fit_known(tmp_path):
    delay, tau = model.wake_fit(wake_table(tmp_path, 10e-9, 12e-9))
    assert delay == pytest.approx(10.0, abs=0.3)
    assert tau == pytest.approx(12.0, rel=0.03)


def test_wake_fit_glitch_at_release(tmp_path):
    delay, tau = model.wake_fit(wake_table(tmp_path, 8e-9, 5e-9, glitch=True))
    assert delay == pytest.approx(8.0, abs=0.3)
    assert tau == pytest.approx(5.0, rel=0.05)


def test_wake_fit_still_rising(tmp_path):
    with pytest.raises(MeasureError):
        model.wake_fit(wake_table(tmp_path, 10e-9, 400e-9))


def test_wake_fit_no_swing(tmp_path):
    with pytest.raises(MeasureError):
        model.wake_fit(wake_table(tmp_path, 10e-9, 12e-9, final=0.0))


# Decks bound to the header and cells


def test_bind_deck(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "leaf.sp").write_text("* leaf\n.subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (spice / "top.sp").write_text("* top\n.include leaf.sp\n.subckt top a b\nX1 a b leaf\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.lib /models/x.lib mos_tt\n.param vdd=1.2\n.include spice/top.sp\n"
                    "V1 a 0 {vdd}\nX1 a 0 top\n.model m d_cosim sim_args=[\"$ROOT/build/a.vvp\"]\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nR1 a b 2k\n.ends leaf\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    run = model.bind_deck(deck, tmp_path / "run", header, netlist)
    lines = run.read_text().splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {netlist}"
    assert lines[-2] == f".include {header}" and lines[-1] == ".end"
    text = run.read_text()
    assert ".lib" not in text
    assert "R1 a b 1k" not in text
    assert ".subckt top a b" in text
    assert f"{model.ROOT}/build/a.vvp" in text


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /m/cornerMOSlv.lib mos_tt\n.lib /m/cornerDIO.lib dio_tt\n"
                      ".lib /m/cornerRES.lib res_typ\n.option seed=1 reltol=1e-3\n")
    text = model.mismatch_header(header, tmp_path, 7).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=7 reltol=1e-3" in text


def test_printed():
    assert model.printed("a = 1\noffset_mv = -2.5e-1\n", "offset_mv", "test") == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        model.printed("offset = 1\n", "offset_mv", "test")


# The model in Icarus


def test_model_static_ideal(tmp_path):
    params = model.ideal_parameters()
    edges, codes = model.static_transfers(tmp_path, params, [np.zeros(model.CHANNELS)],
                                          [np.zeros((model.CHANNELS, model.MAX_CROSSINGS))], "ideal")
    figures = measure.interval_linearity(edges[0], codes[0])
    assert figures["codes_present"] == 64 and figures["order_breaks"] == 0
    assert figures["max_dnl_lsb"] < 1e-3
    assert list(codes[0][:3]) == [0, 0, 1]


def test_model_sine_ideal(tmp_path):
    # with no pole and no offsets the model quantises x at each rising edge
    params = model.ideal_parameters()
    spectrum = model.model_sine(tmp_path, params, model.SINE_BIN, "ideal")
    time = 2.5e-9 + model.PERIOD_S * np.arange(128 + 8)
    x = 32 + model.SINE_AMPLITUDE * np.sin(2 * np.pi * model.SINE_BIN / 128 / model.PERIOD_S * time
                                           + np.radians(model.SINE_PHASE_DEG))
    expected = measure.sine_spectrum(np.clip(np.floor(x), 0, 63).astype(int), model.SINE_BIN, 128)
    assert spectrum.sndr_db == pytest.approx(expected.sndr_db, abs=0.01)


def test_model_rejects_short_parameters(tmp_path):
    path = tmp_path / "short.params"
    model.ideal_parameters().write(path)
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, "short.txt", mode="sine")
