"""The logic benches in Icarus: python3 -m vibfa.logic bench|reset.

Run from the project's root, by signoff with SIGNOFF_DIR set or by hand, when
the runs go to build/logic.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from vibfa.measure import MeasureError
from vibfa.model import CHANNELS, FINE, MAX_CROSSINGS, icarus, ideal_parameters

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SOURCES = ["rtl/vibfa_logic.sv", "rtl/vibfa_calibration.sv", "rtl/vibfa_clock_gate.sv", "rtl/vibfa_encoder.sv"]
BENCH_SOURCES = ["benches/logic/vibfa_logic_tb.sv", "model/vibfa_model.sv"] + LOGIC_SOURCES
RESET_SOURCES = ["benches/logic/vibfa_reset_tb.sv"] + LOGIC_SOURCES

# CODE, VALID, CALMODE and the trims of 17 comparators, 7 bits each
OUTPUTS = 6 + 1 + 1 + 17 * 7

# Coarse crossings moved late (+) and early (-) in LSB, coarse 1 to 5. The
# correction reaches just under half a fold (6 LSB).
COARSE_SHIFTS = [
    [5.0, 5.0, 5.0, 5.0, 5.0],
    [-5.0, -5.0, -5.0, -5.0, -5.0],
    [5.0, -5.0, 5.0, -5.0, 5.0],
    [-5.0, 5.0, -5.0, 5.0, -5.0],
    [5.5, 5.5, 5.5, 5.5, 5.5],
    [-5.5, -5.5, -5.5, -5.5, -5.5],
    [5.5, -5.5, 3.0, -3.0, 0.0],
]


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_draws(path, shifts):
    """One draw a line: zero offsets, then MAX_CROSSINGS shifts a channel, fine channels unshifted."""
    lines = []
    for coarse in shifts:
        table = np.zeros((CHANNELS, MAX_CROSSINGS))
        table[FINE:, 0] = coarse
        lines.append(" ".join(f"{value:.6e}" for value in np.concatenate([np.zeros(CHANNELS), table.ravel()])))
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, top, sources, plusargs):
    """Compile and run one bench; returns the simulator's output."""
    return icarus(folder, top, sources, plusargs, f"{top}.log")


def figures(output, names, source):
    """The figures that a bench prints as name = integer, each exactly once."""
    found = {}
    for line in output.splitlines():
        words = line.split("=")
        name = words[0].strip()
        if name not in names:
            continue
        if len(words) != 2 or not re.fullmatch(r"\d+", words[1].strip()):
            raise MeasureError(f"{source}: cannot read the line '{line.strip()}'")
        if name in found:
            raise MeasureError(f"{source} printed {name} twice")
        found[name] = int(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return found


def bench_figures(output):
    found = figures(output, ["checks", "failures", "codes_covered"], "vibfa_logic_tb")
    if found["checks"] == 0:
        raise MeasureError("vibfa_logic_tb made no checks")
    if found["codes_covered"] > 64:
        raise MeasureError(f"vibfa_logic_tb covered {found['codes_covered']} codes of 64")
    return found


def reset_figures(output):
    found = figures(output, ["samples", "unknown_outputs"], "vibfa_reset_tb")
    if found["samples"] == 0:
        raise MeasureError("vibfa_reset_tb took no samples")
    if found["unknown_outputs"] > OUTPUTS:
        raise MeasureError(f"vibfa_reset_tb found {found['unknown_outputs']} unknown outputs of {OUTPUTS}")
    return found


def bench_notes(output):
    """The lines of the logic bench worth printing: failures, wake-ups and calibrations."""
    return [line for line in output.splitlines() if line.startswith(("FAIL", "wake:", "calibration:"))]


def bench():
    folder = run_folder()
    params = folder / "ideal.params"
    ideal_parameters().write(params)
    draws = folder / "coarse_shifts.draws"
    write_draws(draws, COARSE_SHIFTS)
    output = simulate(folder, "vibfa_logic_tb", BENCH_SOURCES,
                      {"params": params, "draws": draws, "draw_count": len(COARSE_SHIFTS)})
    return bench_figures(output), bench_notes(output)


def reset():
    output = simulate(run_folder(), "vibfa_reset_tb", RESET_SOURCES, {})
    return reset_figures(output), []


def main():
    commands = {"bench": bench, "reset": reset}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        print(f"usage: python3 -m vibfa.logic {'|'.join(commands)}", file=sys.stderr)
        sys.exit(2)
    try:
        found, notes = commands[sys.argv[1]]()
    except (MeasureError, OSError) as error:
        print(f"vibfa.logic: error: {error}", file=sys.stderr)
        sys.exit(1)
    for note in notes:
        print(f"vibfa.logic: {note}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
