"""Coarse-to-fine skew from the skew bench's zero crossings."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vibfa import measure, post

COARSE_CHANNELS = 5
FINE_PERIOD = 12


def zero_crossings(time, signal):
    rising = measure.rising_crossings(time, signal, 0.0)
    falling = measure.falling_crossings(time, signal, 0.0)
    return np.sort(np.concatenate([rising, falling]))


def compute():
    table = measure.read_table(post.run_file("skew.txt"))
    time = table.column("time")
    x = table.column("x")
    fine = zero_crossings(time, table.column("fine_signal0"))
    if len(fine) == 0:
        raise measure.MeasureError("fine signal 0 never crosses zero")

    # The static part of a crossing error moves the rising-input and the
    # falling-input crossing in opposite directions, so their mean is the delay.
    figures, notes = {}, []
    for channel in range(1, COARSE_CHANNELS + 1):
        # Both paths trail the input by up to about 4 LSB at this slope, so a
        # crossing is taken as the channel's own within half a fold of its
        # threshold, the reach of the encoder's correction.
        crossings = zero_crossings(time, table.column(f"coarse_channel{channel}"))
        slope = np.interp(crossings, time, np.gradient(x, time))
        threshold = FINE_PERIOD * channel
        skews = {}
        for name, pick in (("rising", slope > 0), ("falling", slope < 0)):
            found = crossings[pick]
            if len(found) == 0:
                raise measure.MeasureError(f"coarse channel {channel} has no crossing with the input {name}")
            moment = found[-1]
            position = np.interp(moment, time, x)
            if abs(position - threshold) > FINE_PERIOD / 2:
                raise measure.MeasureError(
                    f"coarse channel {channel} crosses at x {position:.2f}, its threshold is {threshold}")
            skews[name] = moment - fine[np.argmin(np.abs(fine - moment))]
            notes.append(f"coarse channel {channel}, input {name}: {skews[name] * 1e12:.1f} ps after fine signal 0")
        figures[f"skew_coarse{channel}_ps"] = 0.5 * (skews["rising"] + skews["falling"]) * 1e12
        figures[f"offset_coarse{channel}_ps"] = 0.5 * (skews["rising"] - skews["falling"]) * 1e12

    figures["skew_worst_ps"] = max(abs(figures[f"skew_coarse{k}_ps"]) for k in range(1, COARSE_CHANNELS + 1))
    return figures, notes


if __name__ == "__main__":
    post.main(compute)
