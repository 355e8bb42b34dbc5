"""The settle bench as a signoff command: the corner's common-mode window from the ota bench, then the deck."""

import os

from . import window

BENCH = window.PROJECT / "benches" / "settle.sp"
# each printed once for each step, the d-low step first
FIGURES = ("error_pct", "settle_ns", "idd_ua", "step_v", "step_k", "output_cm_mv")
STEPS = 2


def measure(inputs, bench=BENCH):
    """The window of the corner, and the bench's figures on it as a list of one value for each step."""
    return window.run_on_window(bench, inputs, "settle", FIGURES, STEPS)


def main(environ=os.environ):
    return window.print_command("settle", measure, environ)
