"""Shared part of the benches' post scripts: the run folder and the printed figures."""

import math
import os
import sys
from pathlib import Path

from vibfa import measure
from vibfa.measure import MeasureError


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def run_file(name):
    path = run_folder() / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def supply():
    """The run's logic supply DVDD, which signoff sets from the corner's dvdd."""
    value = os.environ.get("SIGNOFF_DVDD")
    if not value:
        raise MeasureError("SIGNOFF_DVDD is not set")
    try:
        dvdd = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_DVDD is {value!r}, not a number") from None
    if not 0.5 < dvdd < 2.0:
        raise MeasureError(f"SIGNOFF_DVDD is {dvdd:g} V, not a logic supply of this kit")
    return dvdd


def read_codes(name="codes.txt"):
    return measure.read_codes(run_file(name), supply())


def format_figures(figures):
    """Lines of name = number. A figure that is not a finite number raises MeasureError."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, int)) or (hasattr(value, "dtype") and value.dtype.kind in "iub"):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(compute):
    """Run compute() and print its figures, or exit with status 1 and a message.

    compute returns a dict of figures, or a pair of that dict and a list of
    note lines. Nothing is printed unless every figure is good.
    """
    program = Path(sys.argv[0]).name
    try:
        result = compute()
        figures, notes = result if isinstance(result, tuple) else (result, [])
        lines = format_figures(figures)
    except (MeasureError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for note in notes:
        print(f"{program}: {note}")
    for line in lines:
        print(line)
