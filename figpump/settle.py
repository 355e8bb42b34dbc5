"""The settle bench as a signoff command: the corner's common-mode window from the ota bench, then the deck."""

import os
import sys

from . import spice, window

BENCH = window.PROJECT / "benches" / "settle.sp"
# each printed once for each step, the d-low step first
FIGURES = ("error_pct", "settle_ns", "idd_ua", "step_v", "step_k", "output_cm_mv")
STEPS = 2


def measure(inputs, bench=BENCH):
    """The window of the corner, and the bench's figures on it as a list of one value for each step."""
    corner = window.corner_window(inputs, inputs.folder / "ota")
    used = {"window_high_mv": corner.window_high_mv, "window_low_mv": corner.window_low_mv}
    deck = window.compose(bench, inputs, extra=used)
    folder = inputs.folder / "settle"
    found = spice.run(deck, folder, "settle", expect=FIGURES)
    for name in FIGURES:
        if len(found[name]) != STEPS:
            raise spice.SpiceError(f"settle in {folder}: {name} printed {len(found[name])} times, "
                                   f"not once for each of the {STEPS} steps")
    return {name: found[name] for name in FIGURES}, used


def main(environ=os.environ):
    try:
        found, used = measure(window.signoff_inputs(environ))
    except (window.WindowError, spice.SpiceError, OSError) as error:
        print(f"figpump settle: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.10g}")
    for name, value in used.items():
        print(f"{name} = {value:.10g}")
    return 0
