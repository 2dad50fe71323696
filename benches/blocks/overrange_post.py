"""Codes of the over-range bench's DC steps, against 0 below the range and 63 above it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from vibfa import measure, post

# The deck's steps, each held 4 clocks after a 40 ns lead-in
STEPS = [-16, -12, -8, -4, -2, -0.5, 64.5, 66, 68, 72, 76, 80]


def compute():
    record = post.read_codes()
    return measure.convert_errors(measure.input_positions(record), record.codes, STEPS)


if __name__ == "__main__":
    post.main(compute)
