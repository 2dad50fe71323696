"""Active power of the whole macro, a signoff command bench: python3 -m vibfa.power.

The analog part (benches/power.sp, the fs/8 sine) and the routed logic top on
transistors (benches/logic_power.sp) run at the same corner, one after the
other, and their supply powers add. They share only DVDD, whose analog share
the first deck reads and whose logic share the second reads. The logic deck's
comparator words come from benches/comparator_words.inc, which
python3 -m vibfa.power words writes.
"""

import sys

import numpy as np

from vibfa import post
from vibfa.measure import MeasureError
from vibfa.model import corner_from_environment, printed

ANALOG_FIGURES = ["avdd_mw", "dvdd_mw", "reference_mw", "ibias_mw"]

# Comparator words of the logic deck
WORD_NODES = [f"fine{j}" for j in range(12)] + [f"coarse{k}" for k in range(1, 6)]
WORD_SEED = 1
WORD_CHANGES_NS = [6.0, 11.0, 16.0]
WORD_EDGE_NS = 0.05
WORD_SOURCE_OHM = 3000


def words_text(seed=WORD_SEED):
    """PWL sources for the seventeen comparator outputs, each bit drawn at random.

    Every bit starts at random as the supply comes up and is drawn again 1 ns
    after each rising CLK edge, about when the comparators decide. The source
    resistance is about that of the SR latch's NOR output.
    """
    rng = np.random.default_rng(seed)
    lines = [f"* Comparator words of benches/logic_power.sp, seed {seed}",
             "* Written by python3 -m vibfa.power words"]
    for node in WORD_NODES:
        bits = rng.integers(0, 2, len(WORD_CHANGES_NS) + 1)
        points = ["0 0", f"0.1n {{{bits[0]}*dvdd}}"]
        for time, before, after in zip(WORD_CHANGES_NS, bits[:-1], bits[1:]):
            points.append(f"{time:g}n {{{before}*dvdd}}")
            points.append(f"{time + WORD_EDGE_NS:g}n {{{after}*dvdd}}")
        lines.append(f"Vword_{node} {node}_src 0 PWL({' '.join(points)})")
        lines.append(f"Rword_{node} {node}_src {node} {WORD_SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def power_figures(analog_log, logic_log):
    """The analog part's figures, the logic's, and their total, in mW."""
    found = {name: printed(analog_log, name, "power.sp") for name in ANALOG_FIGURES}
    found["logic_mw"] = printed(logic_log, "logic_mw", "logic_power.sp")
    if printed(logic_log, "code_volts", "logic_power.sp") < post.supply() / 2:
        raise MeasureError("the logic deck's codes stayed 0, so its encoder never left reset")
    for name, value in found.items():
        if name != "ibias_mw" and value <= 0:
            raise MeasureError(f"{name} is {value:g}, where a supply must deliver power")
    found["analog_mw"] = sum(found[name] for name in ANALOG_FIGURES)
    found["total_mw"] = found["analog_mw"] + found["logic_mw"]
    return found


def run():
    corner = corner_from_environment()
    _, analog = corner.finish("benches/power.sp", *corner.start("benches/power.sp", "analog"))
    _, logic = corner.finish("benches/logic_power.sp", *corner.start("benches/logic_power.sp", "logic"))
    return power_figures(analog, logic)


def main():
    if sys.argv[1:] == ["words"]:
        sys.stdout.write(words_text())
    elif sys.argv[1:]:
        print("usage: python3 -m vibfa.power [words]", file=sys.stderr)
        sys.exit(2)
    else:
        post.main(run)


if __name__ == "__main__":
    main()
