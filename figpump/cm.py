"""The cm bench: the integrator's output common mode in steady operation, against the corner's window."""

import math
import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice, window

PROJECT = Path(__file__).resolve().parent.parent
CM_BENCH = PROJECT / "benches" / "cm.sp"
SPREAD_BENCH = PROJECT / "benches" / "cm_spread.sp"
CM_FIGURES = ("p1_cm_mv", "p2_cm_mv", "cmfb_mv", "outp_high_mv", "outp_low_mv", "outn_high_mv", "outn_low_mv",
              "vcm_step_mv", "step_period")
COPIES = 40
# a level or an offset past the largest supply cannot come from a working deck
LARGEST_MV = 3600
# periods after the step of vcm that the fit of the ratio reads
FIT_PERIODS = 6


class CmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    p1_cm_mv: list
    p2_cm_mv: list
    cmfb_mv: list
    high_mv: float
    low_mv: float
    step_mv: float
    step_period: int


def parse_run(figures, where="cm"):
    """The periods and extremes that benches/cm.sp prints, each within its floor and ceiling."""
    missing = [name for name in CM_FIGURES if name not in figures]
    if missing:
        raise CmError(f"{where}: no value for {', '.join(missing)}")
    for name in CM_FIGURES:
        for value in figures[name]:
            if not -LARGEST_MV <= value <= LARGEST_MV:
                raise CmError(f"{where}: {name} = {value:g} is outside +/- {LARGEST_MV} mV")
    singles = {name: figures[name] for name in CM_FIGURES[3:]}
    for name, values in singles.items():
        if len(values) != 1:
            raise CmError(f"{where}: {name} printed {len(values)} times, not once")

    periods = [len(figures[name]) for name in CM_FIGURES[:3]]
    step_period = singles["step_period"][0]
    if len(set(periods)) != 1:
        raise CmError(f"{where}: p1_cm_mv, p2_cm_mv and cmfb_mv have {', '.join(map(str, periods))} values")
    if step_period != int(step_period) or not 1 <= step_period <= periods[0] - FIT_PERIODS:
        raise CmError(f"{where}: step_period = {step_period:g} must be a whole period from 1 to "
                      f"{periods[0] - FIT_PERIODS}, leaving {FIT_PERIODS} periods for the fit")
    step_mv = singles["vcm_step_mv"][0]
    if not 1 <= abs(step_mv) <= 100:
        raise CmError(f"{where}: vcm_step_mv = {step_mv:g} must be from 1 to 100 mV in size")

    high = max(singles["outp_high_mv"][0], singles["outn_high_mv"][0])
    low = min(singles["outp_low_mv"][0], singles["outn_low_mv"][0])
    return Run(figures["p1_cm_mv"], figures["p2_cm_mv"], figures["cmfb_mv"], high, low, step_mv, int(step_period))


def follow_ratio(deviations):
    """Least-squares ratio of each period's deviation to the one before it."""
    if len(deviations) < 2:
        raise CmError(f"the ratio needs two periods after the step, not {len(deviations)}")
    below = sum(value * value for value in deviations[:-1])
    if below == 0:
        return 0.0
    return sum(later * earlier for earlier, later in zip(deviations, deviations[1:])) / below


def spread(balances):
    """Standard deviation of the replica's offset over the copies."""
    if len(balances) != COPIES:
        raise CmError(f"cm_spread: {len(balances)} values of balance_mv, not {COPIES}")
    for value in balances:
        if not -LARGEST_MV <= value <= LARGEST_MV:
            raise CmError(f"cm_spread: balance_mv = {value:g} is outside +/- {LARGEST_MV} mV")
    return statistics.stdev(balances)


def figures(run, corner_window, sigma_mv):
    """Every figure of the bench: the converged offsets, the ratio, the extremes and the margins of its rows."""
    last = run.step_period - 1
    offsets = (run.p1_cm_mv[last], run.p2_cm_mv[last])
    # After the step the common mode settles towards the old offset about the new vcm.
    after = run.p1_cm_mv[run.step_period:run.step_period + FIT_PERIODS]
    ratio = follow_ratio([value - offsets[0] for value in after])
    spread3 = 3 * sigma_mv
    return {
        "offset_p1_mv": offsets[0],
        "offset_p2_mv": offsets[1],
        "cmfb_mv": run.cmfb_mv[last],
        "high_mv": run.high_mv,
        "low_mv": run.low_mv,
        "ratio": ratio,
        "spread_mv": sigma_mv,
        "headroom_high_mv": corner_window.headroom_high_mv,
        "headroom_low_mv": corner_window.headroom_low_mv,
        "window_high_mv": corner_window.window_high_mv,
        "window_low_mv": corner_window.window_low_mv,
        "headroom_margin_high_mv": corner_window.headroom_high_mv - run.high_mv,
        "headroom_margin_low_mv": corner_window.headroom_low_mv + run.low_mv,
        "window_margin_high_mv": corner_window.window_high_mv - (max(offsets) + spread3),
        "window_margin_low_mv": corner_window.window_low_mv - (spread3 - min(offsets)),
    }


def replica_spread(inputs, folder):
    """Sigma of the replica's offset over the copies of benches/cm_spread.sp, with the kit's mismatch on."""
    copies = spice.run(window.compose(SPREAD_BENCH, inputs, {"MC_MM_SWITCH": 1}), folder, "cm_spread",
                       expect=["balance_mv"])
    return spread(copies["balance_mv"])


def measure(inputs):
    folder = inputs.folder
    corner_window = window.corner_window(inputs, folder / "window")
    sigma = replica_spread(inputs, folder / "spread")
    printed = spice.run(window.compose(CM_BENCH, inputs), folder / "cm", "cm", expect=CM_FIGURES)
    return figures(parse_run(printed, f"cm in {folder / 'cm'}"), corner_window, sigma)


def main(environ=os.environ):
    try:
        result = measure(window.signoff_inputs(environ))
    except (CmError, window.WindowError, spice.SpiceError, OSError) as error:
        print(f"figpump cm: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"figpump cm: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
