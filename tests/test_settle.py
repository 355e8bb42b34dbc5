"""The settle bench on a single-pole stand-in, against the settling error and time by hand."""

import math

import pytest

from figpump import settle as settle_command, spice, window
from conftest import (CASES, STAND_IN_WINDOW_MV, fake_window, require_tool, run_windowed, signoff_environment,
                      stand_in)

pytestmark = pytest.mark.ngspice

FIGURES = ["error_pct", "settle_ns", "idd_ua", "step_v", "step_k", "output_cm_mv"]
LOW, HIGH = 0, 1    # the d-low step is printed first

# STAND-IN
# the values of tests/cases/settle_single_pole.spice
TAU, TARGET, SUPPLY_UA = 65e-9, 0.8, 7
PERIOD = 1 / 1.024e6
HALF = PERIOD / 2
WINDOW_MV = STAND_IN_WINDOW_MV


def settle(case, folder, parameters=WINDOW_MV):
    return run_windowed("settle", case, folder, FIGURES, parameters)


def error_by_hand(tau=TAU):
    """Error in percent of the step at the end of the window, which opens when p2d crosses vdd/2 half-way up its
    1 ns edge at half + 7.5 ns and closes at the bench's sample at period - 5 ns."""
    window_s = (PERIOD - 5e-9) - (HALF + 7.5e-9)
    return 100 * math.exp(-window_s / tau)


def settle_ns_by_hand(tau=TAU):
    """The stand-in's switch closes when p2d crosses vdd/2, the instant that the bench counts from, so the error
    falls under 0.1 % after tau ln(1000)."""
    return 1e9 * tau * math.log(1000)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return settle(CASES / "settle_single_pole.spice", tmp_path_factory.mktemp("settle"))


# SINGLE POLE
def test_error_of_single_pole(nominal):
    assert error_by_hand() == pytest.approx(0.066, rel=0.01)
    assert nominal["error_pct"][LOW] == pytest.approx(error_by_hand(), rel=0.1)
    assert nominal["step_v"][LOW] == pytest.approx(TARGET, rel=1e-4)
    assert nominal["output_cm_mv"][LOW] == pytest.approx(0, abs=1e-3)


def test_settle_time_of_single_pole(nominal):
    # 449.0 ns; 0.1 ns is a fifth of the half edge that a crossing read at the foot of p2d would add
    assert settle_ns_by_hand() == pytest.approx(449.0, abs=0.05)
    assert nominal["settle_ns"][LOW] == pytest.approx(settle_ns_by_hand(), abs=0.1)


def test_both_steps_printed(nominal):
    assert all(len(nominal[name]) == 2 for name in FIGURES)
    assert nominal["step_v"][HIGH] == pytest.approx(-TARGET, rel=1e-4)
    assert nominal["error_pct"][HIGH] == pytest.approx(error_by_hand(), rel=0.1)
    assert nominal["settle_ns"][HIGH] == pytest.approx(settle_ns_by_hand(), abs=0.1)


def test_coefficient_of_each_step(nominal):
    # the stand-in's k of 0.5 in both senses, from 0.8 V on a full scale of 0.8 V
    assert nominal["step_k"] == [pytest.approx(0.5, rel=1e-4)] * 2


def test_weak_reference_in_one_sense(tmp_path):
    # With the DAC level halved when d is high, the d-high step is 0.5 (0.4 + 0.8) = 0.6 V and its k 0.375,
    # while the d-low step keeps 0.5.
    old = "0.5*v(refp,refn)*(1 - 2*u(v(d,vss) - v(vdd,vss)/2))"
    new = "0.5*v(refp,refn)*(1 - 1.5*u(v(d,vss) - v(vdd,vss)/2))"
    bench = settle(stand_in(tmp_path, old, new), tmp_path / "run")
    assert bench["step_k"][LOW] == pytest.approx(0.5, rel=1e-4)
    assert bench["step_k"][HIGH] == pytest.approx(0.375, rel=1e-4)


def test_supply_current(nominal):
    # the stand-in's own 7 uA and the bench's 1 uA bias, in either step
    assert nominal["idd_ua"] == [pytest.approx(SUPPLY_UA + 1, rel=1e-3)] * 2


def test_error_follows_time_constant(tmp_path):
    # at twice the time constant the error by hand is 2.6 %, forty times the nominal one
    bench = settle(stand_in(tmp_path, "tau=65n", "tau=130n"), tmp_path / "run")
    assert bench["error_pct"][LOW] == pytest.approx(error_by_hand(130e-9), rel=0.1)
    assert bench["settle_ns"][LOW] == pytest.approx(settle_ns_by_hand(130e-9), abs=0.1)


def test_high_step_read_on_its_own(tmp_path):
    # With d high a second resistor joins the charging path, so that step alone takes twice the time constant
    # and settles after the window's end, which the settled run still reads.
    case = stand_in(tmp_path, "rcharge charge x {tau/1p}\n",
                    "rcharge charge mid {tau/1p}\nrslow mid x {tau/1p}\nsslow mid x vdd d clocked\n")
    bench = settle(case, tmp_path / "run")
    assert bench["error_pct"][LOW] == pytest.approx(error_by_hand(), rel=0.1)
    assert bench["settle_ns"][LOW] == pytest.approx(settle_ns_by_hand(), abs=0.1)
    assert bench["error_pct"][HIGH] == pytest.approx(error_by_hand(2 * TAU), rel=0.1)
    assert bench["settle_ns"][HIGH] == pytest.approx(settle_ns_by_hand(2 * TAU), abs=0.2)
    assert bench["step_v"][HIGH] == pytest.approx(-TARGET, rel=1e-4)


def test_settle_time_is_the_last_fall(tmp_path):
    # 4 fC into the 1 pF state 460 ns after the edge, when the error is already under 0.1 %, lifts it above
    # again, and the time must be read where it last falls
    kick_ns, kick_v = 460, 4e-3
    at = (2 * PERIOD + HALF) * 1e9 + 7.5 + kick_ns
    kick = f"ikick vss x pwl(0 0 {at:.3f}n 0 {at + 0.01:.3f}n 4u {at + 1:.3f}n 4u {at + 1.01:.3f}n 0)\n"
    case = stand_in(tmp_path, "* SUPPLY AND BIAS\n", kick + "\n* SUPPLY AND BIAS\n")
    bench = settle(case, tmp_path / "run")

    # the kick adds to the d-high step's error and takes from the d-low one's, which it overshoots
    residual = TARGET * math.exp(-kick_ns * 1e-9 / TAU)
    by_hand = [kick_ns + 0.5 + TAU * 1e9 * math.log((kick_v + sign * residual) / (1e-3 * TARGET))
               for sign in (-1, 1)]
    assert by_hand == [pytest.approx(553.1, abs=0.1), pytest.approx(575.3, abs=0.1)]
    assert bench["settle_ns"] == [pytest.approx(value, abs=0.5) for value in by_hand]


def test_swapped_clock_edge(tmp_path):
    # Charging on p1d in place of p2d, the state charges in phase 1, before the first measured edge, and holds
    # through the window, so the bench sees no step at all and must fail rather than print an error.
    with pytest.raises(spice.SpiceError, match="error: settle: the settled step is .* less than half"):
        settle(stand_in(tmp_path, "target charge p2d", "target charge p1d"), tmp_path / "run")


def test_swapped_dac_sense(tmp_path):
    # with the sense of d reversed the DAC cancels the input in the d-low step, which then has no step
    case = stand_in(tmp_path, "(1 - 2*u(v(d,vss) - v(vdd,vss)/2))", "(2*u(v(d,vss) - v(vdd,vss)/2) - 1)")
    with pytest.raises(spice.SpiceError, match="error: settle: the settled step is .* less than half"):
        settle(case, tmp_path / "run")


# The common-mode window's guard and a missing cell are tested in tests/test_window_guard.py.


# SETTLE COMMAND
def test_command_on_stand_in(tmp_path, monkeypatch, capsys):
    require_tool("ngspice")
    monkeypatch.setattr(window, "corner_window", fake_window(6.5, 4.25))
    environment = signoff_environment(tmp_path, CASES / "settle_single_pole.spice")

    assert settle_command.main(environment) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    assert sorted(printed) == sorted(FIGURES + ["window_high_mv", "window_low_mv"])
    assert printed["error_pct"] == [pytest.approx(error_by_hand(), rel=0.1)] * 2
    assert printed["settle_ns"] == [pytest.approx(settle_ns_by_hand(), abs=0.1)] * 2
    assert printed["step_v"] == [pytest.approx(TARGET, rel=1e-4), pytest.approx(-TARGET, rel=1e-4)]
    assert printed["window_high_mv"] == [6.5] and printed["window_low_mv"] == [4.25]
    composed = (tmp_path / "settle" / "settle.sp").read_text()
    assert ".param window_high_mv=6.5\n.param window_low_mv=4.25\n" in composed
