"""Delay and time constant of the front end's wake-up, as the model takes them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from vibfa import measure, model, post


def compute():
    delay, tau = model.wake_fit(measure.read_table(post.run_file("wake.txt")))
    return {"wake_delay_ns": delay, "wake_tau_ns": tau}


if __name__ == "__main__":
    post.main(compute)
