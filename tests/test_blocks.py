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
from vibfa import measure  # noqa: E402
from vibfa.measure import MeasureError  # noqa: E402


def run_script(script, folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def compute(script, folder, monkeypatch):
    """A post script's compute() run in this process, on folder."""
    spec = importlib.util.spec_from_file_location(Path(script).stem, ROOT / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return module.compute()


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in np.array(columns).T]
    Path(path).write_text("\n".join(lines) + "\n")
    return measure.read_table(path)


# Preamp array bandwidth

FREQUENCY = 10 ** np.arange(6, np.log10(20e9) + 1e-9, 1 / 40)


def bandwidth_columns(corners, gains=None):
    gains = np.ones(len(corners)) if gains is None else gains
    return [FREQUENCY] + [gain / np.sqrt(1 + (FREQUENCY / corner) ** 2) for corner, gain in zip(corners, gains)]


def bandwidth_table(tmp_path, corners, gains=None, name="bandwidth_mid.txt"):
    names = ["frequency"] + [f"g{k}" for k in range(17)]
    return write_table(tmp_path / name, names, bandwidth_columns(corners, gains))


@pytest.mark.parametrize("corner", [150e6, 230e6, 4.1e9])
def test_corner_frequency_of_one_pole(corner):
    gain = 3.0 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    assert measure.corner_frequency(FREQUENCY, gain) == pytest.approx(corner, rel=2e-3)


def test_corner_frequency_of_two_poles():
    # two equal poles at p give -3 dB at p sqrt(sqrt(2) - 1)
    pole = 500e6
    gain = 1 / (1 + (FREQUENCY / pole) ** 2)
    assert measure.corner_frequency(FREQUENCY, gain) == pytest.approx(pole * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_corner_frequency_bad_sweeps():
    gain = 1 / np.sqrt(1 + (FREQUENCY / 200e6) ** 2)
    with pytest.raises(MeasureError, match="never falls"):
        measure.corner_frequency(FREQUENCY, np.ones(len(FREQUENCY)))
    with pytest.raises(MeasureError, match="garbled"):
        measure.corner_frequency(FREQUENCY[::-1], gain[::-1])
    with pytest.raises(MeasureError, match="no gain"):
        measure.corner_frequency(FREQUENCY, 0 * gain)


@pytest.mark.parametrize("slow", [3, 12])
def test_array_bandwidth_picks_the_slowest_active_output(tmp_path, slow):
    corners = np.linspace(300e6, 400e6, 17)
    corners[slow] = 210e6
    gains = np.full(17, 4.0)
    # outputs 0 and 16 sit outside their linear range, so their lower corners do not count
    gains[[0, 16]] = 1.9
    corners[[0, 16]] = 100e6
    bandwidth = measure.array_bandwidth(bandwidth_table(tmp_path, corners, gains))
    assert bandwidth.active == list(range(1, 16))
    assert bandwidth.worst == slow
    assert bandwidth.worst_hz == pytest.approx(210e6, rel=2e-3)
    assert bandwidth.gain == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("gain, worst", [(2.01, 16), (1.99, 0)])
def test_array_bandwidth_counts_an_output_from_half_gain(tmp_path, gain, worst):
    corners = np.full(17, 300e6)
    corners[16] = 100e6
    gains = np.full(17, 4.0)
    gains[16] = gain
    assert measure.array_bandwidth(bandwidth_table(tmp_path, corners, gains)).worst == worst


def test_array_bandwidth_missing_output_fails(tmp_path):
    names = ["frequency"] + [f"g{k}" for k in range(16)]
    table = write_table(tmp_path / "bandwidth_mid.txt", names, bandwidth_columns(np.full(16, 3e8)))
    with pytest.raises(MeasureError, match="no column g16"):
        measure.array_bandwidth(table)


def test_bandwidth_post(tmp_path):
    bandwidth_table(tmp_path, np.full(17, 236.9e6), name="bandwidth_mid.txt")
    bandwidth_table(tmp_path, np.full(17, 214.7e6), name="bandwidth_end.txt")
    result = run_script("benches/preamp_array_bandwidth_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["bw_mid_mhz"] == pytest.approx(236.9, rel=2e-3)
    assert figures["bw_end_mhz"] == pytest.approx(214.7, rel=2e-3)
    assert figures["bw_mhz"] == pytest.approx(214.7, rel=2e-3)
    assert "mid: outputs 0 to 16 in range, worst 0 at 237 MHz, gain 1.00" in result.stdout


@pytest.mark.parametrize("mid, end", [(236.9e6, 214.7e6), (214.7e6, 236.9e6)])
def test_bandwidth_post_takes_the_lower_point(tmp_path, monkeypatch, mid, end):
    bandwidth_table(tmp_path, np.full(17, mid), name="bandwidth_mid.txt")
    bandwidth_table(tmp_path, np.full(17, end), name="bandwidth_end.txt")
    figures, notes = compute("benches/preamp_array_bandwidth_post.py", tmp_path, monkeypatch)
    assert figures["bw_mhz"] == pytest.approx(214.7, rel=2e-3)
    assert figures["bw_mid_mhz"] == pytest.approx(mid / 1e6, rel=2e-3)
    assert len(notes) == 2


def test_bandwidth_post_refuses_garbled_or_missing_sweep(tmp_path, monkeypatch):
    bandwidth_table(tmp_path, np.full(17, 3e8), name="bandwidth_mid.txt")
    with pytest.raises(MeasureError, match="bandwidth_end.txt is missing"):
        compute("benches/preamp_array_bandwidth_post.py", tmp_path, monkeypatch)
    text = (tmp_path / "bandwidth_mid.txt").read_text().splitlines()
    text[40] = text[40].replace(" ", " x", 1)
    (tmp_path / "bandwidth_end.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        compute("benches/preamp_array_bandwidth_post.py", tmp_path, monkeypatch)


# Coarse-to-fine skew

SKEW_FREQUENCY = 26.5625e6
SKEW_TIME = np.arange(0, 45e-9 + 1e-15, 2e-12)


def sine_x(time):
    return np.where(time < 5e-9, 32.0, 32 + 30.21 * np.sin(2 * np.pi * SKEW_FREQUENCY * (time - 5e-9)))


def skew_signals(delays, fine_delay=30e-12, errors=None, time=SKEW_TIME):
    """x, fine signal 0 and coarse channels 1 to 5 of the skew bench, each path a pure delay.

    Coarse channel k crosses at x = 12 k + errors[k - 1], fine signal 0 at 12 k.
    """
    errors = np.zeros(5) if errors is None else errors
    fine = np.sin(np.pi * sine_x(time - fine_delay) / 12)
    coarse = [np.tanh((sine_x(time - delay) - 12 * k - error) / 2)
              for k, (delay, error) in enumerate(zip(delays, errors), 1)]
    return sine_x(time), fine, coarse


def slope_at(threshold):
    """|dx/dt| of the sine where x passes threshold, in LSB/s."""
    return 30.21 * 2 * np.pi * SKEW_FREQUENCY * np.sqrt(1 - ((threshold - 32) / 30.21) ** 2)


@pytest.mark.parametrize("skews", [[10, 60, -20, 25, 0], [10, 20, -60, 25, 0]])
def test_skew_known_delays(skews):
    x, fine, coarse = skew_signals([30e-12 + skew * 1e-12 for skew in skews])
    figures, notes = measure.coarse_skews(SKEW_TIME, x, fine, coarse)
    for channel, skew in enumerate(skews, 1):
        assert figures[f"skew_coarse{channel}_ps"] == pytest.approx(skew, abs=0.3)
        assert figures[f"offset_coarse{channel}_ps"] == pytest.approx(0, abs=0.3)
    assert figures["skew_worst_ps"] == pytest.approx(60, abs=0.3)
    assert len(notes) == 10


@pytest.mark.parametrize("error", [0.1, -0.1])
def test_skew_static_error_goes_to_offset(error):
    errors = np.zeros(5)
    errors[1] = error
    x, fine, coarse = skew_signals(np.full(5, 70e-12), errors=errors)
    figures, _ = measure.coarse_skews(SKEW_TIME, x, fine, coarse)
    assert figures["skew_coarse2_ps"] == pytest.approx(40, abs=0.5)
    assert figures["offset_coarse2_ps"] == pytest.approx(error / slope_at(24) * 1e12, rel=0.03)
    assert figures["offset_coarse1_ps"] == pytest.approx(0, abs=0.3)


def test_skew_swapped_channels_fail():
    x, fine, coarse = skew_signals(np.full(5, 30e-12))
    coarse[0], coarse[1] = coarse[1], coarse[0]
    with pytest.raises(MeasureError, match=r"coarse channel 1 crosses at x 24\.\d\d, its threshold is 12"):
        measure.coarse_skews(SKEW_TIME, x, fine, coarse)


def test_skew_missing_crossings_fail():
    x, fine, coarse = skew_signals(np.full(5, 30e-12))
    with pytest.raises(MeasureError, match="fine signal 0 never crosses zero"):
        measure.coarse_skews(SKEW_TIME, x, np.abs(fine) + 0.1, coarse)
    coarse[4] = np.full(len(x), -0.5)
    with pytest.raises(MeasureError, match="coarse channel 5 has no crossing with the input rising"):
        measure.coarse_skews(SKEW_TIME, x, fine, coarse)


def skew_file(folder, delays):
    time = np.arange(0, 45e-9 + 1e-15, 5e-12)
    x, fine, coarse = skew_signals(delays, time=time)
    names = ["time", "v(x)"] + [f"coarse_channel{k}" for k in range(1, 6)] + ["fine_signal0"]
    write_table(folder / "skew.txt", names, [time, x] + coarse + [fine])


def test_skew_post(tmp_path):
    skew_file(tmp_path, [40e-12, 90e-12, 10e-12, 55e-12, 30e-12])
    result = run_script("benches/blocks/skew_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["skew_coarse2_ps"] == pytest.approx(60, abs=0.5)
    assert figures["skew_coarse3_ps"] == pytest.approx(-20, abs=0.5)
    assert figures["skew_worst_ps"] == pytest.approx(60, abs=0.5)
    assert "coarse channel 3, input falling:" in result.stdout


def test_skew_post_refuses_cut_record(tmp_path, monkeypatch):
    skew_file(tmp_path, np.full(5, 30e-12))
    lines = (tmp_path / "skew.txt").read_text().splitlines()
    # cut at 12 ns, before the input comes back up through x = 12
    (tmp_path / "skew.txt").write_text("\n".join(lines[:2400]) + "\n" + lines[2400][:20] + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        compute("benches/blocks/skew_post.py", tmp_path, monkeypatch)
    (tmp_path / "skew.txt").write_text("\n".join(lines[:2400]) + "\n")
    with pytest.raises(MeasureError, match="coarse channel 1 has no crossing with the input rising"):
        compute("benches/blocks/skew_post.py", tmp_path, monkeypatch)


# Crossing delays under the fast ramp

RAMP_TIME = np.arange(0, 20e-9 + 1e-15, 5e-12)


def ramp_x(time, start_x=-2.0):
    return np.clip(start_x + 10e9 * np.clip(time - 10e-9, 0, None), None, 66.0)


def delay_signals(delays):
    """Comparator inputs of the crossing-delay bench, channel j delayed by delays[j]."""
    signals = {}
    for j in range(12):
        signals[f"xcore.xfine{j}"] = np.sin(np.pi * (ramp_x(RAMP_TIME - delays[j]) - j) / 12)
    for k in range(1, 6):
        signals[f"xcore.xcoarse{k}"] = np.tanh((ramp_x(RAMP_TIME - delays[11 + k]) - 12 * k) / 3)
    return signals


def expected_positions():
    positions = {f"xcore.xfine{j}": measure.expected_crossings(j) for j in range(12)}
    positions.update({f"xcore.xcoarse{k}": [12.0 * k] for k in range(1, 6)})
    return positions


@pytest.mark.parametrize("early, late", [(2, 14), (14, 2)])
def test_ramp_delays_known(early, late):
    # 1.5 ns is 15 LSB at this slope, more than a fold period behind the input
    delays = np.full(17, 0.8e-9)
    delays[early], delays[late] = 0.4e-9, 1.5e-9
    found = measure.ramp_delays(RAMP_TIME, delay_signals(delays), expected_positions(), 10e-9, -2.0, 10e9)
    counts = [len(measure.expected_crossings(j)) for j in range(12)] + [1] * 5
    assert len(found) == 70
    assert np.allclose(found, np.repeat(delays, counts), atol=2e-12)


def test_ramp_delays_missing_crossing_fails():
    signals = delay_signals(np.full(17, 0.5e-9))
    signals["xcore.xfine7"] = np.where(RAMP_TIME < 14e-9, signals["xcore.xfine7"], 0.3)
    with pytest.raises(MeasureError, match="xcore.xfine7 has no crossing after x passes 43"):
        measure.ramp_delays(RAMP_TIME, signals, expected_positions(), 10e-9, -2.0, 10e9)


def test_check_ramp():
    measure.check_ramp(RAMP_TIME, ramp_x(RAMP_TIME), 10e-9, -2.0, 10e9, 66.0)
    slower = np.clip(-2.0 + 5e9 * np.clip(RAMP_TIME - 10e-9, 0, None), None, 66.0)
    with pytest.raises(MeasureError, match="departs from the bench's ramp"):
        measure.check_ramp(RAMP_TIME, slower, 10e-9, -2.0, 10e9, 66.0)


def delay_file(folder, delays, time_shift=0.0):
    signals = delay_signals(delays)
    names, columns = ["time", "v(x)"], [RAMP_TIME, ramp_x(RAMP_TIME - time_shift)]
    for name, signal in signals.items():
        names += [f"v({name}.prep)", f"v({name}.pren)"]
        columns += [0.8 + signal / 2, 0.8 - signal / 2]
    write_table(folder / "ramp.txt", names, columns)


def test_crossing_delay_post(tmp_path):
    delays = 0.5e-9 + 0.02e-9 * np.arange(17)
    delay_file(tmp_path, delays)
    result = run_script("benches/blocks/crossing_delay_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    counts = [len(measure.expected_crossings(j)) for j in range(12)] + [1] * 5
    each = np.repeat(delays, counts) * 1e9
    assert figures["crossings"] == 70
    assert figures["mean_delay_ns"] == pytest.approx(each.mean(), abs=2e-3)
    assert figures["sigma_delay_ns"] == pytest.approx(each.std(), abs=2e-3)
    assert figures["earliest_delay_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["latest_delay_ns"] == pytest.approx(0.82, abs=2e-3)


def test_crossing_delay_post_refuses_another_ramp(tmp_path, monkeypatch):
    delay_file(tmp_path, np.full(17, 0.5e-9), time_shift=0.1e-9)
    with pytest.raises(MeasureError, match="departs from the bench's ramp"):
        compute("benches/blocks/crossing_delay_post.py", tmp_path, monkeypatch)


def test_crossing_delay_post_refuses_missing_channel(tmp_path):
    delay_file(tmp_path, np.full(17, 0.5e-9))
    text = (tmp_path / "ramp.txt").read_text().replace("xcoarse5.pren", "xcoarse5.prem")
    (tmp_path / "ramp.txt").write_text(text)
    result = run_script("benches/blocks/crossing_delay_post.py", tmp_path)
    assert result.returncode != 0 and "no column xcore.xcoarse5.pren" in result.stderr
    assert result.stdout == ""


# Per-crossing sigma over mismatch samples

# Normalised so that their sample standard deviation is exactly 1
DRAWS = np.array([-1.5, -0.5, 0.5, 1.5]) / np.std([-1.5, -0.5, 0.5, 1.5], ddof=1)


def crossing_sigma_set(worst):
    """A sigma for every crossing: 0.02 to 0.084 LSB, and 0.12 at worst."""
    keys = [(j, m) for j in range(12) for m in range(len(measure.expected_crossings(j)))]
    sigmas = {key: 0.02 + 0.001 * index for index, key in enumerate(keys)}
    sigmas[worst] = 0.12
    return sigmas


def sample_errors(sigmas, draw):
    return {key: 0.05 * np.sin(key[0] + key[1]) + sigma * draw for key, sigma in sigmas.items()}


def sample_reports(sigmas):
    x = generate.sweep_positions()
    return [measure.fine_crossings(x, generate.fine_signals(x, sample_errors(sigmas, draw))) for draw in DRAWS]


@pytest.mark.parametrize("worst, position", [((2, 1), 14.0), ((9, 4), 57.0)])
def test_crossing_sigmas_known(worst, position):
    sigmas = crossing_sigma_set(worst)
    found = measure.crossing_sigmas(sample_reports(sigmas))
    assert len(found) == 65
    for (signal, m), sigma in sigmas.items():
        assert found[(signal, float(signal + 12 * m))] == pytest.approx(sigma, abs=1e-3)
    figures = measure.crossing_sigma_figures(sample_reports(sigmas))
    assert figures["worst_sigma_lsb"] == pytest.approx(0.12, abs=1e-3)
    assert (figures["worst_signal"], figures["worst_x"]) == (worst[0], position)
    assert figures["median_sigma_lsb"] == pytest.approx(np.median(list(sigmas.values())), abs=1e-3)
    assert figures["samples"] == 4 and figures["crossings"] == 65


def test_crossing_sigma_needs_every_crossing_and_two_samples():
    sigmas = crossing_sigma_set((2, 1))
    reports = sample_reports(sigmas)
    x = generate.sweep_positions()
    errors = sample_errors(sigmas, 0.0)
    errors[(4, 5)] = 0.7
    reports[2] = measure.fine_crossings(x, generate.fine_signals(x, errors))
    with pytest.raises(MeasureError, match="sample 3 misses the crossing of fine signal 4 near x 64"):
        measure.crossing_sigmas(reports)
    with pytest.raises(MeasureError, match="a sigma needs at least two"):
        measure.crossing_sigmas(reports[:1])


def sample_run(folder, corner="slow_cold", count=4):
    sigmas = crossing_sigma_set((9, 4))
    x = generate.sweep_positions()
    for number, draw in enumerate(DRAWS[:count], 1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "crossings.txt").write_text(generate.crossings_table(x, generate.fine_signals(
            x, sample_errors(sigmas, draw))))
    return folder


def crossing_sigma_command(folder, corner="slow_cold", samples="4"):
    return subprocess.run([sys.executable, "-m", "vibfa.measure", "crossing-sigma", str(folder), corner, samples],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_crossing_sigma_command(tmp_path):
    result = crossing_sigma_command(sample_run(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["samples"] == 4
    assert figures["worst_sigma_lsb"] == pytest.approx(0.12, abs=1e-3)
    assert (figures["worst_signal"], figures["worst_x"]) == (9, 57)


def test_crossing_sigma_refuses_incomplete_runs(tmp_path):
    run = sample_run(tmp_path / "run")
    with pytest.raises(MeasureError, match="4 samples at slow_cold, 40 expected"):
        measure.crossing_sigma_run(run, "slow_cold", 40)
    with pytest.raises(MeasureError, match="no typical_sample_N folder"):
        measure.crossing_sigma_run(run, "typical", 4)
    (run / "slow_cold_sample_3" / "crossings.txt").unlink()
    with pytest.raises(MeasureError, match="sample_3/crossings.txt: file is missing"):
        measure.crossing_sigma_run(run, "slow_cold", 4)
    shutil.rmtree(run / "slow_cold_sample_3")
    with pytest.raises(MeasureError, match="with gaps"):
        measure.crossing_sigma_run(run, "slow_cold", 3)
    result = crossing_sigma_command(run, samples="3")
    assert result.returncode == 1 and "with gaps" in result.stderr
    assert result.stdout == ""
