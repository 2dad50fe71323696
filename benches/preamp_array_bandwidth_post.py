"""-3 dB bandwidth of the preamp outputs from the bandwidth bench's two AC sweeps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post

OUTPUTS = 17
ACTIVE = 0.5  # share of the largest low-frequency gain that counts an output as in its linear range


def point(name):
    bandwidth = measure.array_bandwidth(measure.read_table(post.run_file(f"bandwidth_{name}.txt")), OUTPUTS, ACTIVE)
    worst = bandwidth.worst
    note = (f"{name}: outputs {bandwidth.active[0]} to {bandwidth.active[-1]} in range, worst {worst} at "
            f"{bandwidth.worst_hz / 1e6:.0f} MHz, gain {bandwidth.gain:.2f}")
    return bandwidth.worst_hz / 1e6, note


def compute():
    mid, mid_note = point("mid")
    end, end_note = point("end")
    return {"bw_mid_mhz": mid, "bw_end_mhz": end, "bw_mhz": min(mid, end)}, [mid_note, end_note]


if __name__ == "__main__":
    post.main(compute)
