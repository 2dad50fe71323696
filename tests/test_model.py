import concurrent.futures
import os
import subprocess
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


# Runs shared by the benches of one sign-off run


def shared_run_setup(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                    "echo half = $&v(b)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n")
    corners = []
    for bench in ("model_fs8", "model_hf"):
        folder = tmp_path / "out" / "spec" / bench / "typical"
        folder.mkdir(parents=True)
        netlist = folder / "cells.spice"
        netlist.write_text(f"* The cells of bench {bench}\n")
        corners.append(model.Corner(header, netlist, folder))
    return deck, corners


def count_starts(monkeypatch, delay_s=0):
    """Folders in which ngspice was started, each start delayed by delay_s."""
    started = []
    popen = subprocess.Popen

    def counted(command, **options):
        started.append(options["cwd"])
        return popen(["bash", "-c", f"sleep {delay_s}; exec \"$@\"", "-"] + command, **options)

    monkeypatch.setattr(model.subprocess, "Popen", counted)
    return started


def test_identical_runs_are_shared(tmp_path, monkeypatch):
    deck, corners = shared_run_setup(tmp_path)
    started = count_starts(monkeypatch)
    first, text = corners[0].run(deck, "divider")
    second, again = corners[1].run(deck, "divider")
    assert first == second and text == again
    assert len(started) == 1
    assert model.printed(text, "half", "divider") == pytest.approx(0.6)
    assert first.parent == tmp_path / "out" / "shared"
    for corner in corners:
        assert (corner.folder / "divider").resolve() == first.resolve()


def test_runs_on_other_headers_are_not_shared(tmp_path):
    deck, corners = shared_run_setup(tmp_path)
    other = tmp_path / "slow.spice"
    other.write_text("* slow_cold\n.param vdd=1.08\n")
    first, _ = corners[0].run(deck, "divider")
    second, text = corners[1].run(deck, "divider", header=other)
    assert first != second
    assert model.printed(text, "half", "divider") == pytest.approx(0.54)


def test_a_waiting_bench_takes_the_finished_run(tmp_path, monkeypatch):
    # the second bench asks while the first still runs, and must wait for it
    deck, corners = shared_run_setup(tmp_path)
    started = count_starts(monkeypatch, delay_s=1)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda corner: corner.run(deck, "divider"), corners))
    assert len(started) == 1
    assert runs[0] == runs[1]


def test_a_failed_shared_run_fails_every_bench(tmp_path):
    deck, corners = shared_run_setup(tmp_path)
    deck.write_text("* broken\nV1 a 0 {vdd}\nR1 a b 1k\nQ1 b a 0 nomodel\n.control\nop\n.endc\n.end\n")
    for corner in corners:
        with pytest.raises(MeasureError, match="ngspice failed"):
            corner.run(deck, "divider")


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
    run = model.model_sine(tmp_path, params, model.SINE_BIN, "ideal")
    time = 2.5e-9 + model.PERIOD_S * np.arange(measure.SINE_RECORD)
    x = 32 + model.SINE_AMPLITUDE * np.sin(2 * np.pi * model.SINE_BIN / 128 / model.PERIOD_S * time
                                           + np.radians(model.SINE_PHASE_DEG))
    expected = measure.coherent_spectrum(np.clip(np.floor(x[-128:]), 0, 63).astype(int), model.SINE_BIN)
    assert run.spectrum.sndr_db == pytest.approx(expected.sndr_db, abs=0.01)

    # the transistor bench's window: codes 16 to 143, VALID from code 12
    assert run.start == pytest.approx(time[16], abs=1e-12)
    record = measure.read_codes(tmp_path / "ideal.txt", model.MODEL_DVDD)
    assert len(record.codes) == measure.SINE_RECORD
    assert np.flatnonzero(record.valid)[0] == 12 and record.valid[12:].all()

    # sample by sample, it is the ideal quantiser on its own edges
    assert np.array_equal(run.codes, model.ideal_sine_codes(run.edges, model.SINE_BIN))
    figures = model.code_agreement(run, run, model.SINE_BIN)
    assert figures == {"code_mismatch_share": 0.0, "code_rms_lsb": 0.0,
                       "ideal_code_mismatch_share": 0.0, "ideal_code_rms_lsb": 0.0}

    # and so from its record through the codes command
    environment = {**os.environ, "SIGNOFF_DVDD": str(model.MODEL_DVDD)}
    result = subprocess.run([sys.executable, "-m", "vibfa.model", "codes", str(tmp_path / "ideal.txt"),
                             str(tmp_path / "ideal.txt"), str(model.SINE_BIN)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:4] == ["code_mismatch_share = 0", "code_rms_lsb = 0",
                                             "ideal_code_mismatch_share = 0", "ideal_code_rms_lsb = 0"]


def test_sine_positions_are_the_bench_input():
    # Vx x 0 SIN(32 30.21 {sine_bin*1.5625meg} 0 0 17), with 1.5625 MHz = fs / 128
    source = next(line for line in (ROOT / "benches" / "sine.sp").read_text().splitlines()
                  if line.startswith("Vx "))
    words = source.split("SIN(", 1)[1].rstrip(")").split()
    assert float(words[0]) == 32.0
    assert float(words[1]) == model.SINE_AMPLITUDE
    assert words[2] == "{sine_bin*1.5625meg}" and 1.5625e6 == pytest.approx(1 / 128 / model.PERIOD_S)
    assert float(words[3]) == 0.0 and float(words[4]) == 0.0
    assert float(words[5]) == model.SINE_PHASE_DEG


def test_ideal_sine_codes_known():
    # at the sine's peak and trough, and just after its two mid-scale crossings
    period = 128 / model.SINE_BIN * model.PERIOD_S
    phase = np.radians(model.SINE_PHASE_DEG) / (2 * np.pi) * period
    instants = np.array([0.25, 0.75, 0.001, 0.501]) * period - phase + period
    positions = model.sine_positions(instants, model.SINE_BIN)
    assert list(positions[:2]) == pytest.approx([62.21, 1.79])
    assert 32 < positions[2] < 32.2 and 31.8 < positions[3] < 32
    assert list(model.ideal_sine_codes(instants, model.SINE_BIN)) == [62, 1, 32, 31]


def sine_run(codes, start=82.5e-9):
    edges = start + model.PERIOD_S * np.arange(len(codes))
    return model.SineRun(measure.coherent_spectrum(codes, model.SINE_BIN), np.asarray(codes), edges)


@pytest.mark.parametrize("delay_ns, share, rms", [(0.0, 0.0, 0.0), (1.5, 0.875, 5.22)])
def test_code_agreement_known(delay_ns, share, rms):
    # transistors as an ideal quantiser delayed by delay_ns; the model follows them
    # but for three samples, 1, 2 and 4 LSB off
    edges = 82.5e-9 + model.PERIOD_S * np.arange(128)
    transistor = model.ideal_sine_codes(edges - delay_ns * 1e-9, model.SINE_BIN)
    drawn = transistor.copy()
    drawn[[10, 50, 90]] += np.where(drawn[[10, 50, 90]] < 32, 1, -1) * np.array([1, 2, 4])
    figures = model.code_agreement(sine_run(drawn), sine_run(transistor), model.SINE_BIN)
    assert figures["code_mismatch_share"] == pytest.approx(2 / 128)
    assert figures["code_rms_lsb"] == pytest.approx(np.sqrt(21 / 128))
    assert figures["ideal_code_mismatch_share"] == pytest.approx(share, abs=0.02)
    assert figures["ideal_code_rms_lsb"] == pytest.approx(rms, abs=0.1)


def test_code_agreement_on_other_samples_fails():
    codes = model.ideal_sine_codes(82.5e-9 + model.PERIOD_S * np.arange(128), model.SINE_BIN)
    with pytest.raises(MeasureError, match="the model's window starts at 82.50 ns, the transistors' at 87.50 ns"):
        model.code_agreement(sine_run(codes), sine_run(codes, 87.5e-9), model.SINE_BIN)
    with pytest.raises(MeasureError, match="127 codes against 128"):
        model.code_agreement(sine_run(codes[:127]), sine_run(codes), model.SINE_BIN)


def test_same_window():
    model.same_window(82.5e-9, 82.5e-9 + 1e-12)
    with pytest.raises(MeasureError, match="the model's window starts at 82.50 ns, the transistors' at 92.50 ns"):
        model.same_window(82.5e-9, 92.5e-9)


def test_transistor_sine_reads_the_run_supply(tmp_path, monkeypatch):
    sys.path.insert(0, str(CASES))
    import generate
    x = generate.sine_positions()
    names, data = generate.code_record(generate.quantise(x), x, generate.sine_valid())
    (tmp_path / "codes.txt").write_text(generate.format_table(names, data))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    run = model.transistor_sine(tmp_path, model.SINE_BIN)
    assert run.spectrum.sndr_db == pytest.approx(
        measure.coherent_spectrum(generate.quantise(x)[-128:], model.SINE_BIN).sndr_db)
    assert np.array_equal(run.codes, generate.quantise(x)[-128:])
    assert run.start == pytest.approx(generate.FIRST_EDGE + generate.CLOCK_EDGE / 2 + 16 * generate.PERIOD)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.08")
    with pytest.raises(MeasureError, match="CLK peaks at 1.200 V"):
        model.transistor_sine(tmp_path, model.SINE_BIN)
    monkeypatch.delenv("SIGNOFF_DVDD")
    with pytest.raises(MeasureError, match="SIGNOFF_DVDD is not set"):
        model.transistor_sine(tmp_path, model.SINE_BIN)


def test_fs8_prints_code_figures(tmp_path, monkeypatch):
    # the ideal model's own record stands in for the transistor sine
    sine = tmp_path / "sine"
    sine.mkdir()
    model.model_sine(sine, model.ideal_parameters(), model.SINE_BIN, "codes")
    monkeypatch.setattr(model, "parameters", lambda corner: model.ideal_parameters())
    monkeypatch.setattr(model.Corner, "run", lambda self, deck, name, header=None, params=None: (sine, ""))
    monkeypatch.setenv("SIGNOFF_DVDD", str(model.MODEL_DVDD))
    figures = model.fs8(model.Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path))
    for name in ("sndr_gap_db", "code_mismatch_share", "code_rms_lsb", "ideal_code_mismatch_share",
                 "ideal_code_rms_lsb"):
        assert figures[name] == pytest.approx(0.0, abs=1e-9), name


def test_model_rejects_short_parameters(tmp_path):
    path = tmp_path / "short.params"
    model.ideal_parameters().write(path)
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, "short.txt", mode="sine")


# Mismatch draws


def test_draw_mismatch_sigmas_and_units():
    offsets, shifts = model.draw_mismatch(4000, 3, fine_lsb=0.05, coarse_lsb=0.2, offset_mv=2.5)
    offsets, shifts = np.array(offsets), np.array(shifts)
    assert offsets.shape == (4000, model.CHANNELS)
    assert shifts.shape == (4000, model.CHANNELS, model.MAX_CROSSINGS)
    # offsets in volts, fine rows 0 to 11 and coarse rows 12 to 16 each with their own sigma
    assert offsets.std() == pytest.approx(2.5e-3, rel=0.03)
    assert shifts[:, :model.FINE].std() == pytest.approx(0.05, rel=0.03)
    assert shifts[:, model.FINE:].std() == pytest.approx(0.2, rel=0.03)
    assert abs(offsets.mean()) < 3 * 2.5e-3 / np.sqrt(offsets.size)
    assert abs(shifts[:, :model.FINE].mean()) < 3 * 0.05 / np.sqrt(shifts[:, :model.FINE].size)


def test_draw_mismatch_is_seeded():
    first = model.draw_mismatch(5, 1, 0.05, 0.2, 2.5)
    again = model.draw_mismatch(5, 1, 0.05, 0.2, 2.5)
    other = model.draw_mismatch(5, 2, 0.05, 0.2, 2.5)
    assert all(np.array_equal(a, b) for a, b in zip(first[0] + first[1], again[0] + again[1]))
    assert not np.array_equal(first[0][0], other[0][0])


def test_crossing_shifts_known():
    params = model.ideal_parameters()
    drawn = params.transfer.copy()
    # fine signal 3 moved 0.4 LSB up the input axis: every crossing of it shifts by +0.4
    drawn[3] = 0.03 * np.sin(np.pi * (params.x - 3 - 0.4) / model.FINE)
    shifts = model.crossing_shifts(params.x, params.transfer, drawn)
    assert np.allclose(shifts[3], 0.4, atol=2e-3)
    assert all(np.allclose(row, 0, atol=1e-9) for j, row in enumerate(shifts) if j != 3)


def test_crossing_shifts_count_change_fails():
    params = model.ideal_parameters()
    drawn = params.transfer.copy()
    drawn[13] = np.full(len(params.x), 0.01)
    with pytest.raises(MeasureError, match="channel 13 crosses 1 times nominally and 0 times drawn"):
        model.crossing_shifts(params.x, params.transfer, drawn)


def none_shifted():
    return np.zeros((model.CHANNELS, model.MAX_CROSSINGS))


@pytest.mark.parametrize("shift", [0.25, -0.25])
def test_static_transfer_of_a_shifted_crossing(tmp_path, shift):
    # the upward crossing of fine signal 5 at x = 5 moves by shift: code 4 widens by
    # shift and code 5 narrows by as much
    shifts = none_shifted()
    shifts[5, 0] = shift
    edges, codes = model.static_transfers(tmp_path, model.ideal_parameters(), [np.zeros(model.CHANNELS)],
                                          [shifts], "shifted")
    widths = np.bincount(codes[0], weights=np.diff(edges[0]), minlength=64)
    assert widths[4] == pytest.approx(1 + shift, abs=1e-3)
    assert widths[5] == pytest.approx(1 - shift, abs=1e-3)
    assert measure.interval_linearity(edges[0], codes[0])["max_dnl_lsb"] == pytest.approx(0.25, abs=1e-3)


def test_static_transfer_of_a_comparator_offset(tmp_path):
    # 3 mV on fine comparator 5, against its 30 mV sine: every crossing moves
    # (12 / pi) asin(0.1) = 0.383 LSB, down where the signal rises and up where it falls
    offsets = np.zeros(model.CHANNELS)
    offsets[5] = 0.003
    edges, codes = model.static_transfers(tmp_path, model.ideal_parameters(), [offsets], [none_shifted()], "offset")
    widths = np.bincount(codes[0], weights=np.diff(edges[0]), minlength=64)
    move = 12 / np.pi * np.arcsin(0.1)
    assert widths[4] == pytest.approx(1 - move, abs=2e-3)
    assert widths[5] == pytest.approx(1 + move, abs=2e-3)
    assert widths[16] == pytest.approx(1 + move, abs=2e-3)
    assert widths[17] == pytest.approx(1 - move, abs=2e-3)
    assert measure.interval_linearity(edges[0], codes[0])["max_dnl_lsb"] == pytest.approx(move, abs=2e-3)


def test_static_transfers_of_several_draws_stay_apart(tmp_path):
    first, second = none_shifted(), none_shifted()
    first[5, 0], second[8, 2] = 0.25, -0.4
    edges, codes = model.static_transfers(tmp_path, model.ideal_parameters(), [np.zeros(model.CHANNELS)] * 3,
                                          [first, second, none_shifted()], "draws")
    figures = [measure.interval_linearity(e, c)["max_dnl_lsb"] for e, c in zip(edges, codes)]
    assert figures == pytest.approx([0.25, 0.4, 0.0], abs=1e-3)


# Monte Carlo statistics


def draw(present=64, dnl=0.1, breaks=0):
    return {"codes_present": present, "max_dnl_lsb": dnl, "order_breaks": breaks, "missing_codes_count": 64 - present}


def test_mc_statistics_known():
    results = [draw(dnl=0.3), draw(63, 1.0), draw(dnl=0.7, breaks=1), draw(dnl=0.5), draw(62, 2.25)]
    figures = model.mc_statistics(results)
    assert figures["dnl_yield"] == pytest.approx(2 / 5)
    assert figures["missing_code_share"] == pytest.approx(2 / 5)
    assert figures["median_max_dnl_lsb"] == pytest.approx(0.7)
    assert figures["worst_max_dnl_lsb"] == pytest.approx(2.25)
    assert figures["monotonic_share"] == pytest.approx(4 / 5)
    assert figures["draws"] == 5


@pytest.mark.parametrize("order", [1, -1])
def test_mc_statistics_record_real_worst_dnl(order):
    # a missing code no longer stands as 1.0: the draw's own 1.6 LSB sets the median
    results = [draw(62, 1.6), draw(63, 1.6), draw(dnl=0.2)][::order]
    figures = model.mc_statistics(results)
    assert figures["median_max_dnl_lsb"] == pytest.approx(1.6)
    assert figures["worst_max_dnl_lsb"] == pytest.approx(1.6)
    assert figures["missing_code_share"] == pytest.approx(2 / 3)
    assert figures["dnl_yield"] == pytest.approx(1 / 3)


def test_mc_statistics_missing_end_code_fails_the_draw():
    # the end codes stand outside the DNL, so only the code count catches a missing code 63
    figures = model.mc_statistics([draw(63, 0.2), draw(dnl=0.2)])
    assert figures["dnl_yield"] == pytest.approx(0.5)
    assert figures["missing_code_share"] == pytest.approx(0.5)


def test_mc_statistics_without_draws_fails():
    with pytest.raises(MeasureError, match="no draws"):
        model.mc_statistics([])


def test_mc_statistics_of_model_draws(tmp_path):
    # three draws through the model: one ideal, one within 0.5 LSB, and one whose
    # crossing of fine signal 0 at x = 24 moves 1.2 LSB up, past that of fine signal 1
    mild, missing = none_shifted(), none_shifted()
    mild[5, 0] = 0.3
    missing[0, 2] = 1.2
    edges, codes = model.static_transfers(tmp_path, model.ideal_parameters(), [np.zeros(model.CHANNELS)] * 3,
                                          [none_shifted(), mild, missing], "mc")
    results = [measure.interval_linearity(e, c) for e, c in zip(edges, codes)]
    assert [r["codes_present"] for r in results] == [64, 64, 63]
    figures = model.mc_statistics(results)
    assert figures["dnl_yield"] == pytest.approx(2 / 3)
    assert figures["missing_code_share"] == pytest.approx(1 / 3)
    assert figures["worst_max_dnl_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["median_max_dnl_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["monotonic_share"] == pytest.approx(2 / 3)
