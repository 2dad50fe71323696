"""Settling of the code after power-down release, from the wake bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post

# The deck runs to 220 ns; a shorter record was cut off.
RUN_END = 220e-9


def compute():
    record = post.read_codes()
    end = record.time[-1]
    if end < 0.99 * RUN_END:
        raise measure.MeasureError(f"record ends at {end * 1e9:.1f} ns, the bench runs to {RUN_END * 1e9:.0f} ns")
    figures = measure.wake_settling(record)
    bias = measure.read_table(post.run_file("bias.txt"))
    lines = ["xcore.xfront.bias_pre", "xcore.bias_fold"]
    figures.update(measure.bias_settling(bias, lines))
    figures.update(measure.bias_settling(bias, lines, figures["valid_ns"] * 1e-9, "_at_valid"))
    return figures


if __name__ == "__main__":
    post.main(compute)
