"""Delay of every comparator crossing under the fast ramp, against the nominal DC sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from vibfa import measure, post

# The deck's ramp: x rests at -2 until 10 ns and then rises at SLOPE LSB/ns to 66.
START_S = 10e-9
START_X = -2.0
END_X = 66.0
SLOPE_PER_S = 10e9
CROSSINGS = 70


def channels():
    """Name and ideal crossings of the twelve fine and five coarse comparators."""
    names = {f"xcore.xfine{j}": measure.expected_crossings(j) for j in range(12)}
    names.update({f"xcore.xcoarse{k}": [12.0 * k] for k in range(1, 6)})
    return names


def compute():
    table = measure.read_table(post.run_file("ramp.txt"))
    time = table.column("time")
    measure.check_ramp(time, table.column("x"), START_S, START_X, SLOPE_PER_S, END_X)
    expected = channels()
    signals = {name: table.column(f"{name}.prep") - table.column(f"{name}.pren") for name in expected}
    delays = measure.ramp_delays(time, signals, expected, START_S, START_X, SLOPE_PER_S)
    if len(delays) != CROSSINGS:
        raise measure.MeasureError(f"{len(delays)} crossings, {CROSSINGS} expected")
    delays = delays * 1e9
    return {"crossings": len(delays), "mean_delay_ns": delays.mean(), "sigma_delay_ns": delays.std(),
            "earliest_delay_ns": delays.min(), "latest_delay_ns": delays.max()}


if __name__ == "__main__":
    post.main(compute)
