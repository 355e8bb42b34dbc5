"""The settle bench on a single-pole stand-in, against the settling error by hand."""

import math
import re
import subprocess

import pytest

from figpump import spice
from conftest import CASES, ROOT, bench_with, require_tool

pytestmark = pytest.mark.ngspice

FIGURES = ["error_pct", "idd_ua", "step_v", "output_cm_mv"]

# STAND-IN
# the values of tests/cases/settle_single_pole.spice
TAU, TARGET, SUPPLY_UA = 65e-9, 0.8, 7
PERIOD = 1 / 1.024e6
HALF = PERIOD / 2


def stand_in(folder, old, new):
    text = (CASES / "settle_single_pole.spice").read_text()
    assert old in text
    path = folder / "settle_stand_in.spice"
    path.write_text(text.replace(old, new))
    return path


def settle(case, folder):
    require_tool("ngspice")
    return spice.run(bench_with(ROOT, "settle.sp", case), folder, "settle", expect=FIGURES)


def error_by_hand(tau=TAU):
    """Error in percent of the step at the end of the window, which opens when p2d crosses vdd/2 half-way up its
    1 ns edge at half + 7.5 ns and closes at the bench's sample at period - 5 ns."""
    window = (PERIOD - 5e-9) - (HALF + 7.5e-9)
    return 100 * math.exp(-window / tau)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return settle(CASES / "settle_single_pole.spice", tmp_path_factory.mktemp("settle"))


# SINGLE POLE
def test_error_of_single_pole(nominal):
    assert error_by_hand() == pytest.approx(0.066, rel=0.01)
    assert nominal["error_pct"][0] == pytest.approx(error_by_hand(), rel=0.1)
    assert nominal["step_v"][0] == pytest.approx(TARGET, rel=1e-4)
    assert nominal["output_cm_mv"][0] == pytest.approx(0, abs=1e-3)


def test_supply_current(nominal):
    # the stand-in's own 7 uA and the bench's 1 uA bias
    assert nominal["idd_ua"][0] == pytest.approx(SUPPLY_UA + 1, rel=1e-3)


def test_error_follows_time_constant(tmp_path):
    # at twice the time constant the error by hand is 2.6 %, forty times the nominal one
    bench = settle(stand_in(tmp_path, "tau=65n", "tau=130n"), tmp_path / "run")
    assert bench["error_pct"][0] == pytest.approx(error_by_hand(130e-9), rel=0.1)


def test_swapped_clock_edge(tmp_path):
    # Charging on p1d in place of p2d, the state charges in phase 1, before the first measured edge, and holds
    # through the window, so the bench sees no step at all and must fail rather than print an error.
    with pytest.raises(spice.SpiceError, match="error: settle: the settled step is .* less than half"):
        settle(stand_in(tmp_path, "target charge p2d", "target charge p1d"), tmp_path / "run")


# COMMON-MODE GUARD
@pytest.mark.parametrize("cm_mv", [4, 4.5, -4.5])
def test_common_mode_within_guard(tmp_path, cm_mv):
    bench = settle(stand_in(tmp_path, "cm=0", f"cm={cm_mv}m"), tmp_path / "run")
    assert bench["output_cm_mv"][0] == pytest.approx(cm_mv, abs=1e-3)
    assert bench["error_pct"][0] == pytest.approx(error_by_hand(), rel=0.1)


@pytest.mark.parametrize("cm_mv", [10, -10, 5.5])
def test_common_mode_outside_guard(tmp_path, cm_mv):
    folder = tmp_path / "run"
    with pytest.raises(spice.SpiceError, match="error: settle: the output common mode is") as failure:
        settle(stand_in(tmp_path, "cm=0", f"cm={cm_mv}m"), folder)
    printed = re.search(r"common mode is (\S+) mV", str(failure.value)).group(1)
    assert float(printed) == pytest.approx(cm_mv, abs=1e-3)

    # spice.run raises on the printed line alone, so the exit status is checked on the deck it left
    rerun = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, capture_output=True, text=True)
    assert rerun.returncode != 0


# NO CELL
def test_missing_cell_fails(tmp_path):
    case = stand_in(tmp_path, ".subckt cp_integrator ", ".subckt cp_integrator_renamed ")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        settle(case, tmp_path / "run")
