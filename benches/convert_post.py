"""Code errors of the convert bench's settled DC steps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post


def compute():
    record = measure.read_codes(post.run_file("codes.txt"))
    return measure.convert_errors(measure.input_positions(record), record.codes)


if __name__ == "__main__":
    post.main(compute)
