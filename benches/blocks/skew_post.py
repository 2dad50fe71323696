"""Coarse-to-fine skew from the skew bench's zero crossings."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vibfa import measure, post

COARSE_CHANNELS = 5


def compute():
    table = measure.read_table(post.run_file("skew.txt"))
    coarse = [table.column(f"coarse_channel{channel}") for channel in range(1, COARSE_CHANNELS + 1)]
    return measure.coarse_skews(table.column("time"), table.column("x"), table.column("fine_signal0"), coarse)


if __name__ == "__main__":
    post.main(compute)
