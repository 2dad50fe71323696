"""Code errors of the convert bench's settled DC steps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post

# The deck's steps, each held 3 clocks
STEPS = [0.5, 1.5, 5.5, 11.5, 12.5, 13.5, 17.5, 23.5, 24.5, 30.5, 31.5, 32.5, 35.5, 36.5, 41.5, 47.5, 48.5,
         53.5, 59.5, 60.5, 61.5, 62.5, 63.5]


def compute():
    record = post.read_codes()
    return measure.convert_errors(measure.input_positions(record), record.codes, STEPS)


if __name__ == "__main__":
    post.main(compute)
