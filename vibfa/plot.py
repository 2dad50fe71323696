"""Plots of the converter's records.

python3 -m vibfa.plot SPECTRUM_TXT PNG            the sine bench's spectrum
python3 -m vibfa.plot datasheet RUN_FOLDER OUT [SNDR_TABLE]
                                                  the datasheet's curves from a run folder
python3 -m vibfa.plot timing POWERUP_LOG PNG      the power-up timing of the logic top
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


# Power-up timing

TIMING_SIGNALS = ("pd", "cal", "calmode", "valid")


def read_edges(log_path):
    """Edges printed by the power-up bench as 'edge TIME_NS NAME VALUE', and its end.

    Returns {name: [(time_ns, level), ...]} for each of TIMING_SIGNALS and the
    end time. A signal with no edge at time 0, or a log with no end line, fails.
    """
    edges = {name: [] for name in TIMING_SIGNALS}
    end = None
    for line in Path(log_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["edge"]:
            if len(words) != 4 or words[2] not in edges or words[3] not in ("0", "1"):
                raise MeasureError(f"{log_path}: cannot read '{line.strip()}'")
            edges[words[2]].append((float(words[1]), int(words[3])))
        elif words[:1] == ["end"] and len(words) == 2:
            end = float(words[1])
    if end is None:
        raise MeasureError(f"{log_path}: no end line (bench cut short?)")
    for name, changes in edges.items():
        if not changes or changes[0][0] > 5.0:
            raise MeasureError(f"{log_path}: {name} has no level at power-up")
    return edges, end


def plot_timing(log_path, png_path, period_ns=5.0):
    """Draw PD, CAL, CALMODE and VALID of the power-up bench, with their delays in clocks."""
    plt = _pyplot()
    edges, end = read_edges(log_path)
    figure, axis = plt.subplots(figsize=TALL_SIZE)
    for row, name in enumerate(TIMING_SIGNALS):
        times = [time for time, _ in edges[name]] + [end]
        levels = [level for _, level in edges[name]]
        base = (len(TIMING_SIGNALS) - 1 - row) * 1.5
        axis.step(times, [base + 0.8 * level for level in levels + levels[-1:]], where="post", color="black")
        axis.text(-0.02 * end, base + 0.4, name.upper(), ha="right", va="center")

    def first(name, level, after=0.0):
        for time, value in edges[name]:
            if value == level and time > after:
                return time
        raise MeasureError(f"{log_path}: {name} never goes to {level} after {after:g} ns")

    release = first("pd", 0)
    calibrate = first("calmode", 1, release)
    calibrated = first("calmode", 0, calibrate)
    valid = first("valid", 1, calibrated)
    burst = first("pd", 0, first("pd", 1, valid))
    held = first("valid", 1, burst)
    for start, stop, label, height in [(release, calibrate, "wake-up", 2.5),
                                       (calibrate, calibrated, "calibration", 2.5),
                                       (calibrated, valid, "", 0.95),
                                       (release, valid, "PD release to VALID", 5.3),
                                       (burst, held, "", 0.95)]:
        clocks = (stop - start) / period_ns
        axis.annotate("", (start, height), (stop, height), arrowprops={"arrowstyle": "<->", "lw": 0.8})
        text = f"{label} {clocks:.0f} clocks" if label else f"{clocks:.0f}"
        axis.text((start + stop) / 2, height + 0.1, text, ha="center", va="bottom", fontsize=8)
    axis.set_xlim(-0.15 * end, end)
    axis.set_ylim(-0.3, 6.0)
    axis.set_yticks([])
    axis.set_xlabel("time (ns), 200 MS/s clock")
    axis.set_title("Power-up with a calibration, then a later burst (RTL logic top)")
    _save(plt, figure, png_path)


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
    elif len(arguments) == 3 and arguments[0] == "timing":
        plot_timing(arguments[1], arguments[2])
    elif len(arguments) == 2 and arguments[0] not in ("datasheet", "timing"):
        plot_spectrum(arguments[0], arguments[1])
    else:
        sys.exit("usage: python3 -m vibfa.plot SPECTRUM_TXT PNG\n"
                 "       python3 -m vibfa.plot datasheet RUN_FOLDER OUT_FOLDER [SNDR_TABLE]\n"
                 "       python3 -m vibfa.plot timing POWERUP_LOG PNG")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"vibfa.plot: error: {error}")
