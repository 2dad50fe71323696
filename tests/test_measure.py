import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import generate  # noqa: E402
from vibfa import measure, post  # noqa: E402
from vibfa.measure import MeasureError  # noqa: E402

STEPS = np.array(generate.STEP_CODES) + 0.5


def codes_of(case, latency=measure.LATENCY):
    return measure.read_codes(CASES / case / "codes.txt", generate.DVDD, latency)


def record_from(names, data, tmp_path, name="codes.txt"):
    path = tmp_path / name
    path.write_text(generate.format_table(names, data))
    return measure.read_codes(path, generate.DVDD)


def run_post(script, folder, dvdd=str(generate.DVDD)):
    environment = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_DVDD"):
        environment.pop(name, None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if dvdd is not None:
        environment["SIGNOFF_DVDD"] = dvdd
    return subprocess.run([sys.executable, f"benches/{script}_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def fitted_sndr(values, cycles):
    """SNDR by a least-squares sine fit in time, independent of the FFT."""
    n = len(values)
    phase = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.ones(n), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    signal = basis[:, 1:] @ coefficients[1:]
    residual = values - basis @ coefficients
    return 10 * np.log10(np.mean(signal**2) / np.mean(residual**2))


# Generated cases


def test_committed_cases_match_generator(tmp_path):
    generate.write_all(tmp_path)
    for name, text in generate.cases().items():
        assert (CASES / name).read_text() == text, name


# Reading tables


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "codes.txt")


def test_empty_and_header_only_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(path)
    path.write_text("time v(clk)\n")
    with pytest.raises(MeasureError, match="0 data rows"):
        measure.read_table(path)


def test_header_of_numbers_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1\n2 3\n4 5\n")
    with pytest.raises(MeasureError, match="column names"):
        measure.read_table(path)


def test_truncated_row_fails():
    with pytest.raises(MeasureError, match="truncated"):
        codes_of("convert_truncated")


def test_garbled_token_fails():
    with pytest.raises(MeasureError, match="not a number"):
        codes_of("sine_garbled")


def test_nan_fails():
    with pytest.raises(MeasureError, match="NaN"):
        codes_of("sine_nan")


def test_columns_found_by_either_name(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" TIME V(CLK) x\n0 0 1\n1 1.2 2\n")
    table = measure.read_table(path)
    assert table.column("time")[1] == 1
    assert table.column("v(clk)")[1] == 1.2
    assert table.column("clk")[1] == 1.2
    assert table.column("v(x)")[1] == 2
    with pytest.raises(MeasureError, match="no column valid"):
        table.column("valid")


def test_time_running_backwards_fails(tmp_path):
    names, data = generate.code_record([1, 2, 3], [1.5, 2.5, 3.5])
    data[5, 0], data[6, 0] = data[6, 0], data[5, 0]
    with pytest.raises(MeasureError, match="backwards"):
        record_from(names, data, tmp_path)


# Reading codes


def test_codes_read_one_clock_late():
    record = codes_of("convert_good")
    x, codes = generate.convert_steps()
    assert np.array_equal(record.codes, codes)
    assert np.allclose(record.x, x)
    assert record.edges[0] == pytest.approx(generate.FIRST_EDGE + generate.CLOCK_EDGE / 2)


def test_latency_shifts_codes():
    _, codes = generate.convert_steps()
    assert np.array_equal(codes_of("convert_good", latency=1).codes[1:], codes)
    assert np.array_equal(codes_of("convert_good", latency=3).codes, codes[1:])


def test_bit_weights(tmp_path):
    codes = [1, 2, 4, 8, 16, 32, 63, 0]
    names, data = generate.code_record(codes, np.zeros(len(codes)))
    assert list(record_from(names, data, tmp_path).codes) == codes


# DC steps


def test_convert_good_case():
    record = codes_of("convert_good")
    assert measure.convert_errors(record.x, record.codes, STEPS) == {
        "code_errors": 0, "steps_checked": 23, "worst_code_error": 0}


def test_convert_errors_case_skips_unsettled_sample():
    record = codes_of("convert_errors")
    assert measure.convert_errors(record.x, record.codes, STEPS) == {
        "code_errors": 2, "steps_checked": 23, "worst_code_error": 2}


@pytest.mark.parametrize("first, second", [(3, -1), (-1, 3), (-3, 1), (1, -3)])
def test_convert_worst_in_either_order(first, second):
    x, codes = generate.convert_steps([(5, first), (61, second)])
    figures = measure.convert_errors(x, codes, STEPS)
    assert figures["worst_code_error"] == 3
    assert figures["code_errors"] == 2


def test_convert_too_few_steps_fails():
    x, codes = generate.convert_steps()
    with pytest.raises(MeasureError, match="8 of the bench's 23 steps have no settled sample"):
        measure.convert_errors(x[:15 * generate.CLOCKS_PER_STEP], codes[:15 * generate.CLOCKS_PER_STEP], STEPS)


def test_convert_cut_record_fails():
    # The record ends at the read edge of the last sample of step 16
    record = codes_of("convert_cut")
    assert len(record.codes) == generate.CUT_STEPS * generate.CLOCKS_PER_STEP
    with pytest.raises(MeasureError, match=r"7 of the bench's 23 steps .*\(x 48\.5 53\.5 "):
        measure.convert_errors(record.x, record.codes, STEPS)


def test_convert_step_missing_inside_fails():
    # a step without a settled sample: x moves on after one clock
    x, codes = generate.convert_steps()
    keep = np.ones(len(x), dtype=bool)
    keep[5 * generate.CLOCKS_PER_STEP + 1:6 * generate.CLOCKS_PER_STEP] = False
    with pytest.raises(MeasureError, match="1 of the bench's 23 steps .*x 13.5;"):
        measure.convert_errors(x[keep], codes[keep], STEPS)


def test_convert_stray_step_fails():
    x, codes = generate.convert_steps()
    x[40:44] += 0.25
    with pytest.raises(MeasureError, match="none of the bench's steps"):
        measure.convert_errors(x, codes, STEPS)


def bench_steps(deck):
    """The held levels of the convert deck's PWL source, in order."""
    text = (ROOT / "benches" / deck).read_text().replace("\n+", " ")
    values = text.split("Vx x 0 PWL(", 1)[1].split(")", 1)[0].split()
    levels = [float(value) for value in values[1::2]]
    return [level for index, level in enumerate(levels) if index == 0 or level != levels[index - 1]]


def test_convert_steps_match_deck():
    sys.path.insert(0, str(ROOT / "benches"))
    import convert_post
    assert bench_steps("convert.sp") == convert_post.STEPS == list(STEPS)


def test_overrange_steps_match_deck():
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import overrange_post
    assert bench_steps("blocks/overrange.sp") == overrange_post.STEPS
    assert min(overrange_post.STEPS) < -15 and max(overrange_post.STEPS) > 79


@pytest.mark.parametrize("code_below, code_above, errors", [(0, 63, 0), (1, 63, 2), (0, 62, 2), (63, 0, 4)])
def test_overrange_codes_are_the_end_codes(code_below, code_above, errors):
    steps = [-16.0, -0.5, 64.5, 80.0]
    x = np.repeat(steps, 4)
    codes = np.where(x < 0, code_below, code_above)
    figures = measure.convert_errors(x, codes, steps)
    assert figures["code_errors"] == errors * 3
    assert figures["steps_checked"] == 4


# Spectrum


def test_ideal_sine_sndr():
    record = codes_of("sine_ideal")
    spectrum = measure.sine_record_spectrum(record)
    assert spectrum.sndr_db == pytest.approx(fitted_sndr(record.codes[-128:], 17), abs=1e-9)
    # Ideal 6-bit quantisation at -0.5 dBFS
    assert spectrum.sndr_db == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.5)
    assert spectrum.enob == pytest.approx((spectrum.sndr_db - 1.76) / 6.02)


def test_noisy_sine_sndr():
    record = codes_of("sine_noisy")
    spectrum = measure.sine_record_spectrum(record)
    assert spectrum.sndr_db == pytest.approx(fitted_sndr(record.codes[-128:], 17), abs=1e-9)
    signal = generate.SINE_AMPLITUDE**2 / 2
    noise = generate.NOISE_SIGMA**2 + 1 / 12
    # 128 samples leave about 0.5 dB of spread; doubled noise would be 3 dB off
    assert spectrum.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=1.5)


@pytest.mark.parametrize("noise_power", [0.5, 1.0, 2.0])
def test_sndr_of_exact_noise_power(noise_power):
    n, amplitude = 128, 20.0
    k = np.arange(n)
    noise = np.fft.rfft(np.random.default_rng(3).normal(size=n))
    noise[[0, 17]] = 0
    noise = np.fft.irfft(noise, n)
    noise *= np.sqrt(noise_power / np.mean(noise**2))
    values = 32 + amplitude * np.cos(2 * np.pi * 17 * k / n + 1.0) + noise
    spectrum = measure.coherent_spectrum(values, 17)
    assert spectrum.sndr_db == pytest.approx(10 * np.log10(amplitude**2 / 2 / noise_power), abs=1e-9)


@pytest.mark.parametrize("spurs", [{3: 0.1, 40: 0.05}, {3: 0.05, 40: 0.1}])
def test_sfdr_picks_largest_spur_in_either_order(spurs):
    n, amplitude = 128, 20.0
    k = np.arange(n)
    values = amplitude * np.sin(2 * np.pi * 17 * k / n)
    for spur_bin, spur in spurs.items():
        values += spur * np.sin(2 * np.pi * spur_bin * k / n + 0.4)
    spectrum = measure.coherent_spectrum(values, 17)
    assert spectrum.sfdr_db == pytest.approx(20 * np.log10(amplitude / 0.1), abs=1e-9)
    assert spectrum.sndr_db == pytest.approx(10 * np.log10(amplitude**2 / (0.1**2 + 0.05**2)), abs=1e-9)


def test_nyquist_bin_weight():
    n, amplitude, spur = 128, 20.0, 0.1
    k = np.arange(n)
    values = amplitude * np.sin(2 * np.pi * 17 * k / n) + spur * np.cos(np.pi * k)
    spectrum = measure.coherent_spectrum(values, 17)
    assert spectrum.sndr_db == pytest.approx(10 * np.log10(amplitude**2 / 2 / spur**2), abs=1e-9)


def test_full_scale_reference():
    k = np.arange(128)
    values = 31.5 + 32 * np.sin(2 * np.pi * 17 * k / 128) + 0.01 * np.sin(2 * np.pi * 5 * k / 128)
    spectrum = measure.coherent_spectrum(values, 17)
    assert spectrum.dbfs[17] == pytest.approx(0, abs=1e-9)
    assert spectrum.dbfs[5] == pytest.approx(20 * np.log10(0.01 / 32), abs=1e-9)


def test_spectrum_uses_last_codes_only():
    record = codes_of("sine_ideal")
    reference = measure.sine_record_spectrum(record).sndr_db
    record.codes[:generate.SINE_LEAD_IN] = 63
    assert measure.sine_record_spectrum(record).sndr_db == reference


def test_wrong_frequency_gives_low_sndr():
    x = 32 + 30 * np.sin(2 * np.pi * 16 * np.arange(128) / 128)
    assert measure.coherent_spectrum(generate.quantise(x), 17).sndr_db < 0


def test_short_or_flat_sine_fails():
    record = codes_of("sine_ideal")
    record.codes = record.codes[:130]
    with pytest.raises(MeasureError, match="the bench gives"):
        measure.sine_record_spectrum(record)
    with pytest.raises(MeasureError, match="signal bin"):
        measure.coherent_spectrum(np.full(128, 31), 17)


# Ramp


def ramp_figures(case):
    record = codes_of(case)
    return measure.ramp_linearity(record.x, record.codes)


def test_ramp_good_case():
    figures = ramp_figures("ramp_good")
    assert figures["codes_present"] == 64
    assert figures["missing_codes_count"] == 0
    assert figures["order_breaks"] == 0
    # 256 samples over 65 LSB put 3 or 4 samples in each code
    assert 0.2 < figures["max_dnl_lsb"] < 0.3


def test_ramp_missing_code_flagged():
    figures = ramp_figures("ramp_missing")
    assert figures["codes_present"] == 63
    assert figures["missing_codes_count"] == 1
    assert figures["order_breaks"] == 0
    assert figures["max_dnl_lsb"] >= 1


def test_ramp_reversal_flagged():
    figures = ramp_figures("ramp_reversal")
    assert figures["codes_present"] == 64
    assert figures["order_breaks"] == 1


def test_falling_ramp():
    x = generate.ramp_positions()[::-1]
    codes = generate.quantise(x)
    assert measure.ramp_linearity(x, codes)["order_breaks"] == 0
    codes[100] = codes[99] + 1
    assert measure.ramp_linearity(x, codes)["order_breaks"] >= 1


@pytest.mark.parametrize("wide, narrow", [(10, 20), (20, 10)])
def test_dnl_worst_in_either_order(wide, narrow):
    counts = np.full(64, 4)
    counts[wide], counts[narrow] = 8, 2
    codes = np.repeat(np.arange(64), counts)
    x = np.linspace(-0.5, 64.5, len(codes))
    mean = (60 * 4 + 8 + 2) / 62
    assert measure.ramp_linearity(x, codes)["max_dnl_lsb"] == pytest.approx(8 / mean - 1)


def test_truncated_ramp_fails():
    with pytest.raises(MeasureError, match="short of 0 to 64"):
        ramp_figures("ramp_short")


# Fine zero crossings


def crossing_report(errors=None, x=None, fine=None):
    x = generate.sweep_positions() if x is None else x
    fine = generate.fine_signals(x, errors) if fine is None else fine
    return measure.fine_crossings(x, fine)


def test_expected_crossing_count():
    assert sum(len(measure.expected_crossings(j)) for j in range(12)) == 65


def test_crossings_good_case():
    table = measure.read_table(CASES / "crossings_good" / "crossings.txt")
    report = measure.fine_crossings(*measure.fine_from_table(table))
    figures = report.figures()
    assert figures["all_within_0p3_lsb"] == 1
    assert figures["crossings_found"] == 65
    assert figures["worst_error_lsb"] == pytest.approx(0.25, abs=2e-3)
    errors = list(generate.small_errors().values()) + list(generate.CROSSING_ERRORS.values())
    assert abs(figures["mean_error_lsb"]) < 0.1
    assert figures["sigma_error_lsb"] < max(abs(e) for e in errors)


@pytest.mark.parametrize("errors", [{(2, 1): 0.28, (8, 3): -0.12}, {(2, 1): -0.12, (8, 3): 0.28},
                                    {(2, 1): 0.12, (8, 3): -0.28}, {(2, 1): -0.28, (8, 3): 0.12}])
def test_crossing_worst_in_either_order(errors):
    figures = crossing_report(errors).figures()
    assert figures["worst_error_lsb"] == pytest.approx(0.28, abs=2e-3)
    assert figures["all_within_0p3_lsb"] == 1
    assert figures["mean_error_lsb"] == pytest.approx(0.16 / 65 * np.sign(sum(errors.values())), abs=1e-3)


def test_crossing_error_over_limit():
    figures = crossing_report({(6, 2): -0.35}).figures()
    assert figures["all_within_0p3_lsb"] == 0
    assert figures["worst_error_lsb"] == pytest.approx(0.35, abs=2e-3)


def test_missing_crossing_fails_the_row():
    # The x = 64 crossing of fine signal 4 moves past the end of the sweep
    report = crossing_report({(4, 5): 0.7})
    figures = report.figures()
    assert figures["all_within_0p3_lsb"] == 0
    assert figures["crossings_found"] == 64
    assert figures["crossings_missing"] == 1
    assert figures["worst_error_lsb"] == pytest.approx(0, abs=2e-3)
    assert report.notes() == ["missing crossing of fine signal 4 near x 64"]


def test_extra_crossings_fail_the_row():
    x = generate.sweep_positions()
    fine = generate.fine_signals(x, {})
    glitch = (x > 30.0) & (x < 30.3)
    fine[1][glitch] = -fine[1][glitch]
    figures = crossing_report(x=x, fine=fine).figures()
    assert figures["crossings_extra"] == 2
    assert figures["crossings_found"] == 67
    assert figures["all_within_0p3_lsb"] == 0


def test_swapped_polarity_fails_the_row():
    x = generate.sweep_positions()
    fine = generate.fine_signals(x, {})
    fine[5] = -fine[5]
    figures = crossing_report(x=x, fine=fine).figures()
    assert figures["crossings_wrong_direction"] == 5
    assert figures["all_within_0p3_lsb"] == 0


def test_coarse_or_short_sweep_fails():
    with pytest.raises(MeasureError, match="coarser"):
        crossing_report({}, x=generate.sweep_positions(step=0.2))
    with pytest.raises(MeasureError, match="short of"):
        crossing_report({}, x=generate.sweep_positions(stop=60))


def test_crossing_columns_out_of_order_fail(tmp_path):
    x = generate.sweep_positions()
    text = generate.crossings_table(x, generate.fine_signals(x, {}))
    text = text.replace("v(xcore.finep0) v(xcore.finep1) ", "v(xcore.finep1) v(xcore.finep0) ", 1)
    path = tmp_path / "crossings.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=r"finep1\) stands where finep0 belongs"):
        measure.fine_from_table(measure.read_table(path))


# Wake-up


def test_wake_takes_late_settling_not_first_lucky_code():
    figures = measure.wake_settling(codes_of("wake_chance"))
    edge = generate.FIRST_EDGE + generate.CLOCK_EDGE / 2
    assert figures["settled_code"] == 32
    assert figures["settle_ns"] == pytest.approx(
        (edge + generate.PERIOD * (generate.SETTLE_SAMPLE + generate.LATENCY) - generate.RELEASE) * 1e9)
    assert figures["code_settle_ns"] == pytest.approx(figures["settle_ns"])
    assert figures["valid_ns"] == pytest.approx(
        (generate.FIRST_EDGE + generate.PERIOD * (generate.VALID_SAMPLE + generate.LATENCY - 0.5) + generate.OUTPUT_DELAY
         + generate.OUTPUT_EDGE / 2 - generate.RELEASE) * 1e9)


def wake_variant(tmp_path, codes, valid):
    names, data = generate.code_record(codes, np.full(len(codes), 32.5), valid,
                                       release=generate.RELEASE, end=generate.WAKE_END)
    return measure.wake_settling(record_from(names, data, tmp_path))


@pytest.mark.parametrize("offset", [2, -2])
def test_wake_step_of_two_late_moves_settling(tmp_path, offset):
    codes, valid = generate.wake_codes()
    codes[70] += offset
    figures = wake_variant(tmp_path, codes, valid)
    edge = generate.FIRST_EDGE + generate.CLOCK_EDGE / 2
    assert figures["settle_ns"] == pytest.approx((edge + generate.PERIOD * (71 + generate.LATENCY) - generate.RELEASE) * 1e9)


def test_wake_valid_gates_settling(tmp_path):
    codes = np.full(generate.WAKE_SAMPLES, 32)
    valid = (np.arange(generate.WAKE_SAMPLES) >= 30).astype(int)
    figures = wake_variant(tmp_path, codes, valid)
    edge = generate.FIRST_EDGE + generate.CLOCK_EDGE / 2
    assert figures["settle_ns"] == pytest.approx((edge + generate.PERIOD * (30 + generate.LATENCY) - generate.RELEASE) * 1e9)

    # The codes are right from the first sample after release, which VALID does not see
    first = int(np.ceil((generate.RELEASE - generate.FIRST_EDGE) / generate.PERIOD))
    assert figures["code_settle_ns"] == pytest.approx(
        (edge + generate.PERIOD * (first + generate.LATENCY) - generate.RELEASE) * 1e9)


def test_wake_unsettled_end_fails(tmp_path):
    codes, valid = generate.wake_codes()
    codes[-5] = 33
    with pytest.raises(MeasureError, match="still changes"):
        wake_variant(tmp_path, codes, valid)


def test_wake_without_valid_fails(tmp_path):
    codes, valid = generate.wake_codes()
    with pytest.raises(MeasureError, match="never rises"):
        wake_variant(tmp_path, codes, valid * 0)


def test_wake_valid_before_release_fails(tmp_path):
    codes, valid = generate.wake_codes()
    with pytest.raises(MeasureError, match="already high"):
        wake_variant(tmp_path, codes, valid * 0 + 1)


# Printed figures


def test_non_finite_figure_refused():
    with pytest.raises(MeasureError, match="nan"):
        post.format_figures({"sndr_db": float("nan")})
    assert post.format_figures({"steps_checked": np.int64(20), "sndr_db": 33.2}) == [
        "steps_checked = 20", "sndr_db = 33.2"]


# Post scripts, end to end


def test_convert_post(tmp_path):
    shutil.copy(CASES / "convert_errors" / "codes.txt", tmp_path)
    result = run_post("convert", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["code_errors = 2", "steps_checked = 23", "worst_code_error = 2"]


def test_sine_post_writes_spectrum(tmp_path):
    shutil.copy(CASES / "sine_ideal" / "codes.txt", tmp_path)
    result = run_post("sine", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"sndr_db", "sfdr_db", "enob"}
    spectrum = measure.read_table(tmp_path / "spectrum.txt")
    assert len(spectrum.data) == 65
    assert spectrum.column("dbfs")[17] == pytest.approx(-0.5, abs=0.1)


def test_ramp_and_wake_posts(tmp_path):
    shutil.copy(CASES / "ramp_missing" / "codes.txt", tmp_path)
    figures = figures_of(run_post("ramp", tmp_path).stdout)
    assert figures["missing_codes_count"] == 1
    shutil.copy(CASES / "wake_chance" / "codes.txt", tmp_path)
    shutil.copy(CASES / "wake_chance" / "bias.txt", tmp_path)
    figures = figures_of(run_post("wake", tmp_path).stdout)
    assert figures["settle_ns"] > 120
    assert figures["bias_pre_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["bias_fold_error_pct"] == pytest.approx(100 * np.exp(-100 / 30), rel=0.01)
    assert figures["bias_pre_error_at_valid_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["bias_fold_error_at_valid_pct"] == pytest.approx(
        100 * np.exp(-figures["valid_ns"] / 30), rel=0.01)


def test_crossings_post_notes_missing_crossing(tmp_path):
    x = generate.sweep_positions()
    (tmp_path / "crossings.txt").write_text(generate.crossings_table(x, generate.fine_signals(x, {(4, 5): 0.7})))
    result = run_post("crossings", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "missing crossing of fine signal 4 near x 64" in result.stdout
    figures = figures_of(result.stdout)
    assert figures["all_within_0p3_lsb"] == 0
    assert figures["crossings_found"] == 64


def test_wake_post_refuses_short_record(tmp_path):
    lines = (CASES / "wake_chance" / "codes.txt").read_text().splitlines(keepends=True)
    (tmp_path / "codes.txt").write_text("".join(lines[:len(lines) * 2 // 5]))
    result = run_post("wake", tmp_path)
    assert result.returncode != 0
    assert "ends at" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("script, case", [("convert", "convert_truncated"), ("sine", "sine_garbled"),
                                          ("sine", "sine_nan"), ("ramp", "ramp_short")])
def test_post_on_broken_record_prints_no_figure(tmp_path, script, case):
    shutil.copy(CASES / case / "codes.txt", tmp_path)
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_post_without_run_folder_or_file(tmp_path):
    result = run_post("convert", None)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
    result = run_post("crossings", tmp_path)
    assert result.returncode != 0 and "crossings.txt is missing" in result.stderr
    assert result.stdout == ""


# Plot


def test_spectrum_plot(tmp_path):
    from vibfa import plot
    spectrum = measure.sine_record_spectrum(codes_of("sine_ideal"))
    measure.write_spectrum(tmp_path / "spectrum.txt", spectrum)
    plot.plot_spectrum(tmp_path / "spectrum.txt", tmp_path / "spectrum.png")
    assert (tmp_path / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Bias lines after release


def bias_table(tmp_path, slow_first):
    time = np.linspace(0, 500e-9, 501)
    pd = np.where(time < 100e-9, 1.2, 0.0)
    fast = np.where(time < 100e-9, 0.0, 0.5)
    # settles as 0.5 * (1 - exp(-t / 40 ns)): 8.2% short 100 ns after release
    slow = np.where(time < 100e-9, 0.0, 0.5 * (1 - np.exp(-(time - 100e-9) / 40e-9)))
    lines = (slow, fast) if slow_first else (fast, slow)
    path = tmp_path / "bias.txt"
    names = ["time", "v(pd)", "v(xcore.bias_pre)", "v(xcore.bias_fold)"]
    rows = np.column_stack([time, pd, *lines])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n")
    return measure.read_table(path)


@pytest.mark.parametrize("slow_first", [True, False])
def test_bias_settling_names_the_slow_line(tmp_path, slow_first):
    figures = measure.bias_settling(bias_table(tmp_path, slow_first), ["xcore.bias_pre", "xcore.bias_fold"])
    slow, fast = ("bias_pre", "bias_fold") if slow_first else ("bias_fold", "bias_pre")
    expected = 100 * np.exp(-100 / 40) / (1 - np.exp(-400 / 40))
    assert figures[f"{slow}_error_pct"] == pytest.approx(expected, rel=0.02)
    assert figures[f"{fast}_error_pct"] == pytest.approx(0, abs=1e-9)


def test_bias_settling_refuses_a_short_record(tmp_path):
    table = bias_table(tmp_path, True)
    short = measure.Table(table.path, table.names, table.data[:150])
    with pytest.raises(MeasureError, match="ends before"):
        measure.bias_settling(short, ["xcore.bias_pre"])


# Ramp INL


def counts_ramp(counts):
    codes = np.repeat(np.arange(64), counts)
    return np.linspace(-0.5, 64.5, len(codes)), codes


def test_inl_known_answer():
    counts = np.full(64, 4)
    counts[10], counts[30] = 6, 2
    result = measure.ramp_inl(*counts_ramp(counts))
    expected = np.zeros(62)
    expected[9:29] = 0.5
    assert np.array_equal(result["codes"], np.arange(1, 63))
    assert np.allclose(result["inl_lsb"], expected, atol=1e-12)
    assert result["max_inl_lsb"] == pytest.approx(0.5)
    assert result["dnl_lsb"][9] == pytest.approx(0.5)


@pytest.mark.parametrize("wide, narrow, sign", [(10, 30, 1), (30, 10, -1)])
def test_inl_sign_follows_order(wide, narrow, sign):
    counts = np.full(64, 4)
    counts[wide], counts[narrow] = 5, 3
    inl = measure.ramp_inl(*counts_ramp(counts))["inl_lsb"]
    # code 20 lies between the two, so it carries the wide code's +0.25 LSB
    assert inl[20 - 1] == pytest.approx(sign * 0.25)
    assert inl[-1] == pytest.approx(0, abs=1e-12)


def test_inl_agrees_with_ramp_linearity():
    record = codes_of("ramp_good")
    result = measure.ramp_inl(record.x, record.codes)
    figures = measure.ramp_linearity(record.x, record.codes)
    assert np.abs(result["dnl_lsb"]).max() == pytest.approx(figures["max_dnl_lsb"])
    assert result["inl_lsb"][-1] == pytest.approx(0, abs=1e-9)
    assert result["max_inl_lsb"] < 0.3


def test_inl_of_truncated_or_garbled_ramp_fails(tmp_path):
    record = codes_of("ramp_short")
    with pytest.raises(MeasureError, match="short of 0 to 64"):
        measure.ramp_inl(record.x, record.codes)
    lines = (CASES / "ramp_good" / "codes.txt").read_text().splitlines(keepends=True)
    lines[400] = lines[400].replace(" ", " 0.6x", 1)
    path = tmp_path / "codes.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_codes(path)


def test_nan_allowed_only_in_named_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("a b\n1 nan\n2 3\n")
    assert np.isnan(measure.read_table(path, nan_columns=["b"]).column("b")[0])
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_table(path)
    path.write_text("a b\nnan 1\n2 3\n")
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_table(path, nan_columns=["b"])


# Sine codes read with VALID high


def sine_record(tmp_path, samples=generate.SINE_RECORD, valid_from=generate.VALID_FROM):
    x = generate.sine_positions(samples)
    names, data = generate.code_record(generate.quantise(x), x, generate.sine_valid(samples, valid_from))
    return record_from(names, data, tmp_path)


def test_sine_record_matches_deck():
    text = (ROOT / "benches" / "sine.sp").read_text()
    end = float(text.split("\ntran 0.5n ", 1)[1].split("n", 1)[0]) * 1e-9
    edges = np.arange(generate.FIRST_EDGE, end, generate.PERIOD)
    assert len(edges) - measure.LATENCY == measure.SINE_RECORD == generate.SINE_RECORD
    assert measure.SINE_RECORD - measure.SINE_LENGTH >= generate.VALID_FROM


def test_valid_codes_are_the_last_128():
    record = codes_of("sine_ideal")
    codes = measure.valid_codes(record, measure.SINE_RECORD)
    assert np.array_equal(codes, record.codes[-128:])
    assert np.array_equal(record.valid, generate.sine_valid().astype(bool))


def test_sine_short_case_fails():
    # the record of the sine bench before it was lengthened
    record = codes_of("sine_short")
    with pytest.raises(MeasureError, match="138 codes, the bench gives 144"):
        measure.valid_codes(record, measure.SINE_RECORD)
    with pytest.raises(MeasureError, match="2 of the last 128 codes read while VALID is low"):
        measure.valid_codes(record, len(record.codes))


@pytest.mark.parametrize("valid_from, low", [(17, 1), (20, 4)])
def test_sine_late_valid_fails(tmp_path, valid_from, low):
    record = sine_record(tmp_path, valid_from=valid_from)
    with pytest.raises(MeasureError, match=f"{low} of the last 128 codes read while VALID is low"):
        measure.valid_codes(record, measure.SINE_RECORD)
    assert len(measure.valid_codes(sine_record(tmp_path, valid_from=16), measure.SINE_RECORD)) == 128


def test_sine_valid_dropping_fails(tmp_path):
    x = generate.sine_positions()
    valid = generate.sine_valid()
    valid[100] = 0
    record = record_from(*generate.code_record(generate.quantise(x), x, valid), tmp_path)
    with pytest.raises(MeasureError, match="1 of the last 128"):
        measure.valid_codes(record, measure.SINE_RECORD)


def test_sine_without_valid_fails(tmp_path):
    names, data = generate.code_record([1, 2, 3], [1.5, 2.5, 3.5])
    keep = [index for index, name in enumerate(names) if name != "v(valid)"]
    record = record_from([names[index] for index in keep], data[:, keep], tmp_path)
    with pytest.raises(MeasureError, match="no valid column"):
        measure.valid_codes(record, 3, 2)


def test_sine_post_refuses_short_record(tmp_path):
    shutil.copy(CASES / "sine_short" / "codes.txt", tmp_path)
    result = run_post("sine", tmp_path)
    assert result.returncode != 0
    assert "138 codes, the bench gives 144" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "spectrum.txt").exists()


# Codes compared sample by sample


@pytest.mark.parametrize("order", [1, -1])
def test_code_difference_known(order):
    # differences 0, -1, 1, -2, 0, 3, 0, 0: two samples more than 1 LSB apart
    first = [10, 10, 10, 10, 10, 10, 10, 10]
    second = [10, 11, 9, 12, 10, 7, 10, 10]
    figures = measure.code_difference(*[first, second][::order])
    assert figures["code_mismatch_share"] == pytest.approx(2 / 8)
    assert figures["code_rms_lsb"] == pytest.approx(np.sqrt(15 / 8))


def test_code_difference_of_one_lsb_is_no_mismatch():
    figures = measure.code_difference([5, 6, 0, 63], [6, 5, 1, 62])
    assert figures == {"code_mismatch_share": 0.0, "code_rms_lsb": 1.0}
    assert measure.code_difference(np.arange(64), np.arange(64)) == {"code_mismatch_share": 0.0,
                                                                      "code_rms_lsb": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_code_difference_of_unequal_lengths_fails(order):
    records = [np.arange(64), np.arange(63)][::order]
    with pytest.raises(MeasureError, match=f"{len(records[0])} codes against {len(records[1])}"):
        measure.code_difference(*records)


def test_code_difference_of_empty_records_fails():
    with pytest.raises(MeasureError, match="empty record"):
        measure.code_difference([], [])


@pytest.mark.parametrize("garbled", [[1, 2, 64], [1, -1, 3], [1, 2.5, 3], [1, np.nan, 3], ["1", "x", "3"],
                                     [[1, 2, 3]]])
def test_code_difference_of_garbled_record_fails(garbled):
    with pytest.raises(MeasureError, match="the second record"):
        measure.code_difference([1, 2, 3], garbled)
    with pytest.raises(MeasureError, match="the first record"):
        measure.code_difference(garbled, [1, 2, 3])


# Logic levels at the read edge


def test_midlevel_bit_case_fails():
    # bit 3 at 0.61 V, above half of DVDD, where code 59 has a 1: read at
    # DVDD / 2 it gave 59 and no code error
    with pytest.raises(MeasureError, match=r"code3 is 0.610 V at the read edge at 292.525 ns"):
        codes_of("convert_midlevel")
    result = run_post("convert", CASES / "convert_midlevel")
    assert result.returncode != 0
    assert "between 10% and 90% of DVDD (1.2 V)" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("level, fails", [(0.11, False), (0.13, True), (0.59, True), (0.61, True),
                                          (1.07, True), (1.09, False)])
def test_logic_level_bounds(tmp_path, level, fails):
    codes = [5, 9, 12, 60]
    names, data = generate.code_record(codes, np.zeros(4), held={("v(code2)", 2): level})
    if fails:
        with pytest.raises(MeasureError, match="code2 is"):
            record_from(names, data, tmp_path)
    else:
        assert list(record_from(names, data, tmp_path).codes) == [5, 9, 8 + 4 * (level > 0.6), 60]


def test_midlevel_valid_fails(tmp_path):
    names, data = generate.code_record([5, 9, 12, 60], np.zeros(4), held={("v(valid)", 1): 0.6})
    with pytest.raises(MeasureError, match="valid is 0.600 V"):
        record_from(names, data, tmp_path)


def test_levels_follow_the_given_supply(tmp_path):
    # 0.61 V is a clean 1 of a 0.65 V logic, and half of a 1.2 V one
    names, data = generate.code_record([5, 9, 12, 60], np.zeros(4))
    data[:, 1:] *= 0.65 / generate.DVDD
    data[:, names.index("v(code0)")] *= 0.61 / 0.65
    path = tmp_path / "codes.txt"
    path.write_text(generate.format_table(names, data))
    assert list(measure.read_codes(path, 0.65).codes) == [5, 9, 12, 60]
    assert list(measure.read_codes(path).codes) == [5, 9, 12, 60]
    with pytest.raises(MeasureError, match="CLK peaks at 0.650 V, DVDD is 1.2 V"):
        measure.read_codes(path, 1.2)


def midlevel_variant(script, folder):
    """A record for each code post script with one read of code1 at 0.6 V."""
    if script == "convert":
        x, codes = generate.convert_steps()
        names, data = generate.code_record(codes, x, held={("v(code1)", 30): 0.6})
    elif script == "sine":
        x = generate.sine_positions()
        names, data = generate.code_record(generate.quantise(x), x, generate.sine_valid(),
                                           held={("v(code1)", 130): 0.6})
    elif script == "ramp":
        x = generate.ramp_positions()
        names, data = generate.code_record(generate.quantise(x), x, held={("v(code1)", 30): 0.6})
    else:
        codes, valid = generate.wake_codes()
        names, data = generate.code_record(codes, np.full(len(codes), 32.5), valid, release=generate.RELEASE,
                                           end=generate.WAKE_END, held={("v(code1)", 60): 0.6})
        shutil.copy(CASES / "wake_chance" / "bias.txt", folder)
    (folder / "codes.txt").write_text(generate.format_table(names, data))


def post_figures(script, folder, monkeypatch, dvdd=str(generate.DVDD)):
    """A code post script's compute() run in this process, on folder."""
    spec = importlib.util.spec_from_file_location(f"{script}_post", ROOT / "benches" / f"{script}_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if dvdd is None:
        monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DVDD", dvdd)
    return module.compute()


@pytest.mark.parametrize("script", ["convert", "sine", "ramp", "wake"])
def test_every_code_post_refuses_midlevel_bit(tmp_path, monkeypatch, script):
    midlevel_variant(script, tmp_path)
    with pytest.raises(MeasureError, match="code1 is 0.600 V at the read edge"):
        post_figures(script, tmp_path, monkeypatch)


def test_code_post_refuses_midlevel_bit_end_to_end(tmp_path):
    midlevel_variant("ramp", tmp_path)
    result = run_post("ramp", tmp_path)
    assert result.returncode != 0
    assert "code1 is 0.600 V at the read edge" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("dvdd, message", [(None, "SIGNOFF_DVDD is not set"), ("1.2x", "not a number"),
                                           ("1.08", "CLK peaks at 1.200 V, DVDD is 1.08 V"),
                                           ("1200", "not a logic supply")])
def test_code_post_needs_the_run_supply(tmp_path, monkeypatch, dvdd, message):
    with pytest.raises(MeasureError, match=message):
        post_figures("convert", CASES / "convert_good", monkeypatch, dvdd)


def test_code_post_without_supply_prints_no_figure():
    result = run_post("convert", CASES / "convert_good", None)
    assert result.returncode != 0
    assert "SIGNOFF_DVDD is not set" in result.stderr
    assert result.stdout == ""
