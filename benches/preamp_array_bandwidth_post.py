"""-3 dB bandwidth of the preamp outputs from the bandwidth bench's two AC sweeps."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post

OUTPUTS = 17
ACTIVE = 0.5  # share of the largest low-frequency gain that counts an output as in its linear range


def corner_frequency(frequency, gain):
    """First frequency where the gain falls 3 dB under its value at the lowest frequency."""
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if not below.size or below[0] == 0:
        raise measure.MeasureError("an output never falls 3 dB inside the sweep")
    index = below[0]
    # interpolate in log frequency
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return 10 ** (low + share * (high - low))


def point(name):
    table = measure.read_table(post.run_file(f"bandwidth_{name}.txt"))
    frequency = table.column("frequency")
    gains = [table.column(f"g{k}") for k in range(OUTPUTS)]
    low = np.array([gain[0] for gain in gains])
    active = [k for k in range(OUTPUTS) if low[k] >= ACTIVE * low.max()]
    corners = {k: corner_frequency(frequency, gains[k]) for k in active}
    worst = min(corners, key=corners.get)
    note = f"{name}: outputs {active[0]} to {active[-1]} in range, worst {worst} at {corners[worst] / 1e6:.0f} MHz, gain {low.max():.2f}"
    return corners[worst] / 1e6, note


def compute():
    mid, mid_note = point("mid")
    end, end_note = point("end")
    return {"bw_mid_mhz": mid, "bw_end_mhz": end, "bw_mhz": min(mid, end)}, [mid_note, end_note]


if __name__ == "__main__":
    post.main(compute)
