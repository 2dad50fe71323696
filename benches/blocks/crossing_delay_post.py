"""Delay of every comparator crossing under the fast ramp, against the nominal DC sweep."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from vibfa import measure, post

# The deck's ramp: x rests at -2 until 10 ns and then rises at SLOPE LSB/ns.
START_S = 10e-9
START_X = -2.0
SLOPE_PER_S = 10e9


def compute():
    table = measure.read_table(post.run_file("ramp.txt"))
    time = table.column("time")
    delays = []
    for j in range(17):
        name = f"xcore.xfine{j}" if j < 12 else f"xcore.xcoarse{j - 11}"
        signal = table.column(f"{name}.prep") - table.column(f"{name}.pren")
        found = [crossing for crossing, _ in measure.zero_crossings(time, signal)]
        expected = measure.expected_crossings(j) if j < 12 else [12.0 * (j - 11)]

        # Each ideal crossing takes the first crossing after the ramp passes it. The delay
        # spans more than a fold period, so nearness in x would pick the wrong one.
        last = START_S
        for position in expected:
            passed = START_S + (position - START_X) / SLOPE_PER_S
            later = [t for t in found if t > max(passed, last)]
            if not later:
                raise measure.MeasureError(f"{name} has no crossing after x passes {position:g}")
            last = later[0]
            delays.append(last - passed)
    if len(delays) != 70:
        raise measure.MeasureError(f"{len(delays)} crossings, 70 expected")
    delays = np.array(delays) * 1e9
    return {"crossings": len(delays), "mean_delay_ns": delays.mean(), "sigma_delay_ns": delays.std(),
            "earliest_delay_ns": delays.min(), "latest_delay_ns": delays.max()}


if __name__ == "__main__":
    post.main(compute)
