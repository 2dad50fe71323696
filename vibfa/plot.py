"""Plots of the converter's records.

python3 -m vibfa.plot SPECTRUM_TXT PNG            the sine bench's spectrum
python3 -m vibfa.plot datasheet RUN_FOLDER OUT [SNDR_TABLE]
                                                  the datasheet's curves from a run folder
"""

import sys
from pathlib import Path

import numpy as np

from vibfa import measure
from vibfa.measure import MeasureError, read_table

FLOOR_DBFS = -100
SIZE = (6, 3.5)
TALL_SIZE = (6, 4.5)
DPI = 100
SAMPLE_RATE_MHZ = 200
CORNERS = ("typical", "slow_cold", "fast_hot", "ff_lowv_hot")
BIAS_LINES = {"xcore.xfront.bias_pre": "preamp bias", "xcore.bias_fold": "fold bias"}

# records below RUN_FOLDER/spec, as (bench, corner, file)
WAKE_CODES = ("wake", "typical", "codes.txt")
WAKE_BIAS = ("wake", "typical", "bias.txt")
SPECTRUM = ("sine", "typical", "spectrum.txt")
SNDR_FREQUENCY = ("model_frequency", "typical", "sndr_frequency.txt")
RAMP = "ramp"


def _pyplot():
    # matplotlib is loaded here so that the measurements run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, png_path):
    figure.tight_layout()
    figure.savefig(png_path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(spectrum_path, png_path, title="Output spectrum", sample_rate_mhz=None):
    """Draw spectrum.txt (bin, dBFS) as a PNG, with SNDR worked out from the same bins.

    DC is left out of the drawing. With sample_rate_mhz the axis is in MHz,
    otherwise in FFT bins.
    """
    plt = _pyplot()
    table = read_table(spectrum_path)
    bins = table.column("bin").astype(int)
    dbfs = table.column("dbfs")
    power = 10 ** (dbfs / 10)
    signal = int(bins[1:][np.argmax(dbfs[1:])])
    noise = power[1:].sum() - power[signal]
    sndr = 10 * np.log10(power[signal] / noise)

    if sample_rate_mhz is None:
        position, label = bins, "FFT bin"
        step = 1
    else:
        step = sample_rate_mhz / (2 * (len(bins) - 1))
        position, label = bins * step, "Frequency (MHz)"

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(position[1:], FLOOR_DBFS, np.maximum(dbfs[1:], FLOOR_DBFS), color="tab:blue")
    axes.set_xlim(-step / 2, position[-1] + step / 2)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel(label)
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"{title}, SNDR {sndr:.1f} dB")
    axes.grid(alpha=0.3)
    _save(plt, figure, png_path)


def plot_dnl_inl(records, png_path):
    """DNL and endpoint INL against code, one line for each (corner, codes.txt) of records."""
    if not records:
        raise MeasureError("no ramp record to plot")
    plt = _pyplot()
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=TALL_SIZE, sharex=True)
    hits = []
    for corner, path in records.items():
        record = measure.read_codes(path)
        linearity = measure.ramp_inl(measure.input_positions(record), record.codes)
        hits.append(np.count_nonzero((record.codes > 0) & (record.codes < measure.CODES - 1)) / (measure.CODES - 2))
        dnl_axes.plot(linearity["codes"], linearity["dnl_lsb"], drawstyle="steps-mid", label=corner)
        inl_axes.plot(linearity["codes"], linearity["inl_lsb"], marker=".", markersize=3, label=corner)

    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL, endpoint (LSB)")
    inl_axes.set_xlabel("Output code")
    inl_axes.set_xlim(0, measure.CODES - 1)
    for axes in (dnl_axes, inl_axes):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(alpha=0.3)
    dnl_axes.legend(fontsize="small", ncol=len(records))
    # one hit more or less in a code moves its DNL by 1 / hits
    dnl_axes.set_title(f"Ramp histogram, {min(hits):.1f} samples per code, resolution {1 / min(hits):.2f} LSB",
                       fontsize="medium")
    _save(plt, figure, png_path)


def plot_wake(codes_path, bias_path, png_path):
    """PD, VALID, the output code and the bias lines in percent of their final value against time."""
    plt = _pyplot()
    record = measure.read_codes(codes_path)
    time = record.time
    level = record.dvdd / 2
    power_down = record.table.column("pd")
    releases = measure.falling_crossings(time, power_down, level)
    if len(releases) != 1:
        raise MeasureError(f"{codes_path}: PD falls {len(releases)} times, exactly one release expected")
    release_ns = releases[0] * 1e9

    code = np.zeros(len(time), dtype=int)
    for bit in range(measure.BITS):
        code += (record.table.column(f"code{bit}") > level).astype(int) << bit

    bias = read_table(bias_path)
    bias_time = bias.column("time")

    figure, (logic_axes, code_axes, bias_axes) = plt.subplots(
        3, 1, figsize=TALL_SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 2, 2]})
    logic_axes.plot(time * 1e9, power_down, label="PD")
    logic_axes.plot(time * 1e9, record.table.column("valid"), label="VALID")
    logic_axes.set_ylabel("Level (V)")
    logic_axes.legend(fontsize="small", loc="center right")

    code_axes.plot(time * 1e9, code, color="tab:green")
    code_axes.set_ylabel("CODE")
    code_axes.set_ylim(-2, measure.CODES + 1)

    for name, label in BIAS_LINES.items():
        line = bias.column(name)
        if line[-1] <= 0:
            raise MeasureError(f"{bias_path}: {name} ends at {line[-1]:g} V, not a bias level")
        bias_axes.plot(bias_time * 1e9, 100 * line / line[-1], label=label)
    bias_axes.set_ylabel("Bias (% of final)")
    bias_axes.set_ylim(-5, 115)
    bias_axes.set_xlabel("Time (ns)")
    bias_axes.legend(fontsize="small", loc="lower right")

    for axes in (logic_axes, code_axes, bias_axes):
        axes.axvline(release_ns, color="black", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    logic_axes.set_title(f"Wake-up, PD released at {release_ns:.1f} ns (dashed)")
    _save(plt, figure, png_path)


def plot_sndr_frequency(table_path, png_path):
    """Model SNDR against input frequency as a line, transistor runs as markers.

    The table holds frequency_mhz, model_sndr_db and transistor_sndr_db, with
    NaN in the last where no transistor point was run.
    """
    plt = _pyplot()
    table = read_table(table_path, nan_columns=["transistor_sndr_db"])
    frequency = table.column("frequency_mhz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table_path}: frequencies not in rising order")
    transistor = table.column("transistor_sndr_db")
    run = np.isfinite(transistor)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, table.column("model_sndr_db"), label="model")
    axes.plot(frequency[run], transistor[run], linestyle="none", marker="o", label="transistor")
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    _save(plt, figure, png_path)


def ramp_records(spec):
    """codes.txt of the ramp at each corner present, in the corners' order."""
    folder = spec / RAMP
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if not corners:
        raise MeasureError(f"{folder}: no ramp record at any of {', '.join(CORNERS)}")
    return {corner: folder / corner / "codes.txt" for corner in corners}


def datasheet(run_folder, out_folder, sndr_table=None):
    """Write the datasheet's PNGs from a run folder that holds spec/BENCH/CORNER/.

    No row uses the model_frequency bench, so signoff run leaves it out, and
    its table can be given from another run folder as sndr_table.
    """
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} is missing (give build/signoff/vibfa or the --out folder of signoff sim)")
    ramp = ramp_records(spec)
    wake_codes, wake_bias, spectrum, sndr = (spec.joinpath(*parts)
                                             for parts in (WAKE_CODES, WAKE_BIAS, SPECTRUM, SNDR_FREQUENCY))
    if sndr_table is not None:
        sndr = Path(sndr_table)
    missing = [str(path) for path in [*ramp.values(), wake_codes, wake_bias, spectrum, sndr] if not path.is_file()]
    if missing:
        raise MeasureError("record missing: " + ", ".join(missing))

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    plot_dnl_inl(ramp, out / "dnl_inl.png")
    plot_wake(wake_codes, wake_bias, out / "wake.png")
    plot_spectrum(spectrum, out / "spectrum.png", "fs/8 sine at typical", SAMPLE_RATE_MHZ)
    plot_sndr_frequency(sndr, out / "sndr_frequency.png")
    return [out / name for name in ("dnl_inl.png", "wake.png", "spectrum.png", "sndr_frequency.png")]


def main(arguments):
    if len(arguments) in (3, 4) and arguments[0] == "datasheet":
        for path in datasheet(*arguments[1:]):
            print(f"wrote {path}")
    elif len(arguments) == 2 and arguments[0] != "datasheet":
        plot_spectrum(arguments[0], arguments[1])
    else:
        sys.exit("usage: python3 -m vibfa.plot SPECTRUM_TXT PNG\n"
                 "       python3 -m vibfa.plot datasheet RUN_FOLDER OUT_FOLDER [SNDR_TABLE]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"vibfa.plot: error: {error}")
