"""Zero crossings of the twelve fine signals from the crossings bench's DC sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post


def compute():
    table = measure.read_table(post.run_file("crossings.txt"))
    report = measure.fine_crossings(*measure.fine_from_table(table))
    return report.figures(), report.notes()


if __name__ == "__main__":
    post.main(compute)
