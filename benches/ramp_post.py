"""Codes present, order and DNL of the ramp bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post


def compute():
    record = post.read_codes()
    return measure.ramp_linearity(measure.input_positions(record), record.codes)


if __name__ == "__main__":
    post.main(compute)
