"""The coef bench as a signoff command: the corner's common-mode window from the ota bench, then the deck's
three runs, the full-scale step and the input and DAC paths apart, and the step that neither path makes."""

import os

from . import window

BENCH = window.PROJECT / "benches" / "coef.sp"
FIGURES = ("k", "k_in", "k_dac", "offset_mv")


def measure(inputs, bench=BENCH):
    """The window of the corner, and the three coefficients and the offset step on it, each a list of one value."""
    return window.run_on_window(bench, inputs, "coef", FIGURES, 1)


def main(environ=os.environ):
    return window.print_command("coef", measure, environ)
