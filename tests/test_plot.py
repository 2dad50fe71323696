import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from vibfa import measure, plot  # noqa: E402
from vibfa.measure import MeasureError  # noqa: E402

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_MAGIC
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def spectrum_file(folder):
    record = measure.read_codes(CASES / "sine_ideal" / "codes.txt")
    path = folder / "spectrum.txt"
    measure.write_spectrum(path, measure.sine_record_spectrum(record))
    return path


def run_folder(folder):
    """A run folder in signoff's layout, from the test records."""
    spec = folder / "spec"
    for corner, case in (("typical", "ramp_good"), ("slow_cold", "ramp_missing")):
        (spec / "ramp" / corner).mkdir(parents=True)
        shutil.copy(CASES / case / "codes.txt", spec / "ramp" / corner)
    # mismatch samples of the ramp are not corners
    (spec / "ramp" / "typical_sample_30001").mkdir()
    (spec / "wake" / "typical").mkdir(parents=True)
    for name in ("codes.txt", "bias.txt"):
        shutil.copy(CASES / "wake_chance" / name, spec / "wake" / "typical")
    (spec / "sine" / "typical").mkdir(parents=True)
    spectrum_file(spec / "sine" / "typical")
    (spec / "model_frequency" / "typical").mkdir(parents=True)
    shutil.copy(CASES / "plot" / "sndr_frequency.txt", spec / "model_frequency" / "typical")
    return folder


def run_plot(*arguments):
    return subprocess.run([sys.executable, "-m", "vibfa.plot", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_dnl_inl_plot(tmp_path):
    records = {"typical": CASES / "ramp_good" / "codes.txt", "slow_cold": CASES / "ramp_missing" / "codes.txt"}
    plot.plot_dnl_inl(records, tmp_path / "dnl_inl.png")
    assert png_size(tmp_path / "dnl_inl.png") == (600, 450)


def test_dnl_inl_plot_of_truncated_ramp_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of 0 to 64"):
        plot.plot_dnl_inl({"typical": CASES / "ramp_short" / "codes.txt"}, tmp_path / "dnl_inl.png")


def test_wake_plot(tmp_path):
    folder = CASES / "wake_chance"
    plot.plot_wake(folder / "codes.txt", folder / "bias.txt", tmp_path / "wake.png")
    assert png_size(tmp_path / "wake.png") == (600, 450)


def test_spectrum_plot(tmp_path):
    plot.plot_spectrum(spectrum_file(tmp_path), tmp_path / "spectrum.png", sample_rate_mhz=200)
    assert png_size(tmp_path / "spectrum.png") == (600, 350)


def test_sndr_frequency_plot(tmp_path):
    plot.plot_sndr_frequency(CASES / "plot" / "sndr_frequency.txt", tmp_path / "sndr.png")
    assert png_size(tmp_path / "sndr.png") == (600, 350)


def test_sndr_frequency_nan_in_model_column_fails(tmp_path):
    text = (CASES / "plot" / "sndr_frequency.txt").read_text().replace("36.540", "nan")
    path = tmp_path / "sndr_frequency.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="NaN"):
        plot.plot_sndr_frequency(path, tmp_path / "sndr.png")


def test_datasheet_command(tmp_path):
    result = run_plot("datasheet", run_folder(tmp_path / "run"), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in ("dnl_inl.png", "wake.png", "spectrum.png", "sndr_frequency.png"):
        png_size(tmp_path / "out" / name)


@pytest.mark.parametrize("record", ["wake/typical/bias.txt", "ramp/slow_cold/codes.txt",
                                    "sine/typical/spectrum.txt", "model_frequency/typical/sndr_frequency.txt"])
def test_datasheet_missing_record_fails(tmp_path, record):
    folder = run_folder(tmp_path / "run")
    (folder / "spec" / record).unlink()
    result = run_plot("datasheet", folder, tmp_path / "out")
    assert result.returncode != 0
    assert record in result.stderr
    assert not (tmp_path / "out" / "dnl_inl.png").exists()


def test_datasheet_without_ramp_or_spec_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    shutil.rmtree(folder / "spec" / "ramp" / "typical")
    shutil.rmtree(folder / "spec" / "ramp" / "slow_cold")
    result = run_plot("datasheet", folder, tmp_path / "out")
    assert result.returncode != 0 and "no ramp record" in result.stderr
    result = run_plot("datasheet", tmp_path / "empty", tmp_path / "out")
    assert result.returncode != 0 and "spec is missing" in result.stderr


def test_datasheet_takes_sndr_table_from_elsewhere(tmp_path):
    folder = run_folder(tmp_path / "run")
    shutil.rmtree(folder / "spec" / "model_frequency")
    result = run_plot("datasheet", folder, tmp_path / "out", CASES / "plot" / "sndr_frequency.txt")
    assert result.returncode == 0, result.stderr
    png_size(tmp_path / "out" / "sndr_frequency.png")
    result = run_plot("datasheet", folder, tmp_path / "out", tmp_path / "sndr_frequency.txt")
    assert result.returncode != 0 and "sndr_frequency.txt" in result.stderr


# Power-up timing

POWERUP_LOG = """edge 0.000 pd 1
edge 0.000 cal 1
edge 5.000 valid 0
edge 5.000 calmode 0
edge 21.000 cal 0
edge 51.000 pd 0
edge 120.000 calmode 1
edge 995.000 calmode 0
edge 1075.000 valid 1
edge 1173.500 pd 1
edge 1173.500 valid 0
edge 1273.500 pd 0
edge 1340.000 valid 1
end 1437.500
"""


def test_read_edges_known(tmp_path):
    path = tmp_path / "powerup.log"
    path.write_text(POWERUP_LOG)
    edges, end = plot.read_edges(path)
    assert end == 1437.5
    assert edges["calmode"] == [(5.0, 0), (120.0, 1), (995.0, 0)]
    assert edges["pd"][1] == (51.0, 0)


def test_timing_plot(tmp_path):
    path = tmp_path / "powerup.log"
    path.write_text(POWERUP_LOG)
    plot.plot_timing(path, tmp_path / "powerup.png")
    assert png_size(tmp_path / "powerup.png") == (600, 450)


@pytest.mark.parametrize("text, message", [
    (POWERUP_LOG.replace("end 1437.500\n", ""), "no end line"),
    (POWERUP_LOG.replace("edge 5.000 calmode 0\n", ""), "calmode has no level at power-up"),
    (POWERUP_LOG.replace("edge 21.000 cal 0", "edge 21.000 cal x"), "cannot read"),
    (POWERUP_LOG.replace("edge 51.000 pd 0", "edge 51.000 pdb 0"), "cannot read"),
])
def test_read_edges_refuses_bad_logs(tmp_path, text, message):
    path = tmp_path / "powerup.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plot.read_edges(path)


def test_timing_plot_without_a_later_burst_fails(tmp_path):
    path = tmp_path / "powerup.log"
    path.write_text(POWERUP_LOG.replace("edge 1340.000 valid 1\n", ""))
    with pytest.raises(MeasureError, match="valid never goes to 1 after 1273.5 ns"):
        plot.plot_timing(path, tmp_path / "powerup.png")
