"""Spectrum plot of the sine bench: python3 -m vibfa.plot SPECTRUM_TXT PNG"""

import sys

import numpy as np

from vibfa.measure import MeasureError, read_table

FLOOR_DBFS = -100


def plot_spectrum(spectrum_path, png_path, title="Output spectrum"):
    """Draw spectrum.txt (bin, dBFS) as a PNG, with SNDR worked out from the same bins."""
    # matplotlib is loaded here so that the measurements run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(spectrum_path)
    bins = table.column("bin").astype(int)
    dbfs = table.column("dbfs")
    power = 10 ** (dbfs / 10)
    signal = int(bins[1:][np.argmax(dbfs[1:])])
    noise = power[1:].sum() - power[signal]
    sndr = 10 * np.log10(power[signal] / noise)

    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.vlines(bins, FLOOR_DBFS, np.maximum(dbfs, FLOOR_DBFS), color="tab:blue")
    axes.set_xlim(-0.5, bins[-1] + 0.5)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("FFT bin")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{title}, SNDR {sndr:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m vibfa.plot SPECTRUM_TXT PNG")
    try:
        plot_spectrum(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"vibfa.plot: error: {error}")
