"""The loop bench on a stand-in amplifier of known gains and poles, against both loop gains by hand, and its
common-mode margin on the cells against a transient."""

import cmath
import math

import pytest
from scipy.optimize import brentq

from figpump import sizing, spice
from conftest import CASES, ROOT, bench_deck, bench_with, require_tool

pytestmark = pytest.mark.ngspice

FIGURES = ["loop_db", "ugf_mhz", "pm_deg", "output_cm_mv", "cm_loop_db", "cm_ugf_mhz", "cm_pm_deg"]
STEP_FIGURES = ["cm_step_peak_mv", "cm_step_tau_ns", "cm_step_undershoot_pct"]

# STAND-IN
# the values of tests/cases/loop_two_pole.spice, per side, with the poles in hertz
CS1, CS2, CI = 180e-15, 180e-15, 360e-15
A0, P1, P2 = 1000, 20e3, 20e6
HELD, REFRESH, CGATE = 50e-15, 50e-15, 100e-15
ACM, PC1, PC2 = 300, 20e3, 10e6
BETA = CI / (CI + CS1 * CS2 / (CS1 + CS2))
# the bench's cload, Ci in series with the sampling capacitors, and the CMFB's capacitors to cmfb, which a
# differential signal leaves still
LOAD = 100e-15 + CI * (1 - BETA) + HELD + REFRESH


def stand_in(cases, folder, old, new):
    text = (cases / "loop_two_pole.spice").read_text()
    assert old in text
    path = folder / "loop_stand_in.spice"
    path.write_text(text.replace(old, new))
    return path


def loop(root, case, folder):
    require_tool("ngspice")
    return spice.run(bench_with(root, "loop.sp", case), folder, "loop", expect=FIGURES)


def crossing(gain):
    """Unity crossing in MHz and phase margin in degrees of a loop gain given as a function of hertz."""
    unity = brentq(lambda f: abs(gain(f)) - 1, 1e5, 1e8)
    return unity / 1e6, 180 + math.degrees(cmath.phase(gain(unity)))


def by_hand(p2=P2, rout=0):
    """The differential loop, A0 beta / ((1 + s/p1)(1 + s/p2)), with the pole of the output resistance on the load
    it sees."""
    return crossing(lambda f: A0 * BETA / ((1 + 1j * f / P1) * (1 + 1j * f / p2)
                                           * (1 + 2j * math.pi * f * rout * LOAD)))


def cm_beta(cgate=CGATE):
    """The held and refresh capacitors of both sides over them and the sinks' gates."""
    return 2 * (HELD + REFRESH) / (2 * (HELD + REFRESH) + cgate)


def cm_gain(f, pc2=PC2):
    return ACM / ((1 + 1j * f / PC1) * (1 + 1j * f / pc2))


def cm_by_hand(pc2=PC2, cgate=CGATE):
    return crossing(lambda f: cm_gain(f, pc2) * cm_beta(cgate))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return loop(ROOT, CASES / "loop_two_pole.spice", tmp_path_factory.mktemp("loop"))


# TWO-POLE LOOP
# 56 degrees by hand, so a bench that read one pole (90 degrees) or the open-loop gain alone would fail
def test_two_pole_loop(nominal):
    ugf, margin = by_hand()
    assert nominal["pm_deg"][0] == pytest.approx(margin, abs=2)
    assert nominal["ugf_mhz"][0] == pytest.approx(ugf, rel=0.03)
    # the first pole is 20 kHz, so at 30 Hz the loop gain is A0 beta within 1e-5 dB
    assert nominal["loop_db"][0] == pytest.approx(20 * math.log10(A0 * BETA), abs=0.1)


def test_margin_follows_second_pole(root, cases, tmp_path, nominal):
    # p2 from 20 to 8 MHz takes 18 degrees off by hand, and the measured margin must move with it
    bench = loop(root, stand_in(cases, tmp_path, "p2=20meg", "p2=8meg"), tmp_path / "run")
    shift = by_hand(8e6)[1] - by_hand()[1]
    assert shift < -10
    assert bench["pm_deg"][0] - nominal["pm_deg"][0] == pytest.approx(shift, abs=2)


def test_margin_with_output_resistance(root, cases, tmp_path):
    # 20 kohm into 272 fF is a third pole at 29 MHz, where the voltage drive alone would read high
    bench = loop(root, stand_in(cases, tmp_path, "rout=1m", "rout=20k"), tmp_path / "run")
    assert bench["pm_deg"][0] == pytest.approx(by_hand(rout=20e3)[1], abs=2)


# COMMON-MODE LOOP
# The gates' 100 fF load the capacitors' 200 fF, so the voltage half of the probe alone reads
# acm + cgate/(2 (held + refresh)) in place of acm beta: 4.86 MHz and 91 deg against 3.75 MHz and 69.8 deg.
# With p2 low the refresh capacitors would drop out and beta fall from 2/3 to 1/2.
def test_common_mode_loop(nominal):
    ugf, margin = cm_by_hand()
    voltage_only = crossing(lambda f: cm_gain(f) + CGATE / (2 * (HELD + REFRESH)))
    assert voltage_only[0] / ugf > 1.2 and voltage_only[1] - margin > 15
    assert nominal["cm_pm_deg"][0] == pytest.approx(margin, abs=2)
    assert nominal["cm_ugf_mhz"][0] == pytest.approx(ugf, rel=0.03)
    # the first pole is 20 kHz, so at 300 Hz the loop gain is acm beta within 1e-3 dB
    assert nominal["cm_loop_db"][0] == pytest.approx(20 * math.log10(ACM * cm_beta()), abs=0.1)
    # the DC path holds cmfb at cmref plus the output common mode less vcm, which balances at vcm
    assert nominal["output_cm_mv"][0] == pytest.approx(0, abs=1e-3)


# pc2 from 10 to 4 MHz takes 17.6 deg off, and four times the gates' load halves the gain and adds 9.7 deg
@pytest.mark.parametrize("old, new, hand", [("pc2=10meg", "pc2=4meg", {"pc2": 4e6}),
                                            ("cgate=100f", "cgate=400f", {"cgate": 400e-15})],
                         ids=["second_pole", "gate_load"])
def test_common_mode_loop_follows(root, cases, tmp_path, nominal, old, new, hand):
    bench = loop(root, stand_in(cases, tmp_path, old, new), tmp_path / "run")
    ugf, margin = cm_by_hand(**hand)
    assert abs(margin - cm_by_hand()[1]) > 9
    assert bench["cm_pm_deg"][0] == pytest.approx(margin, abs=2)
    assert bench["cm_ugf_mhz"][0] == pytest.approx(ugf, rel=0.03)
    # the differential loop does not see either change
    assert bench["pm_deg"][0] == pytest.approx(nominal["pm_deg"][0], abs=0.01)


# NO FIGURE
@pytest.mark.parametrize("old, new", [
    ("a0=1000", "a0=1"),
    ("acm=300", "acm=1"),
    ("cp_ota", "cp_amplifier"),
    ("cp_cmfb", "cp_refresh"),
    (".subckt cp_cmfb outp outn cmfb bias", ".subckt cp_cmfb outp outn bias"),
    ("ein x1 vss inp inn 1", "ein x1 vss inn inp 1"),
    ("ecmin xc1 vss cmref cmfb 1", "ecmin xc1 vss cmfb cmref 1"),
], ids=["below_unity", "cm_below_unity", "no_ota", "no_cmfb", "cmfb_without_cmfb_pin", "positive_feedback",
        "cm_positive_feedback"])
def test_unmeasured_loop_fails(root, cases, tmp_path, old, new):
    with pytest.raises(spice.SpiceError, match="loop in .*ngspice failed"):
        loop(root, stand_in(cases, tmp_path, old, new), tmp_path / "run")


# COMMON-MODE STEP ON THE CELLS
def loop_cells(root):
    cells = root / "cells"
    names = ["cp_ota", "cp_caparray", "cp_cmfb"] + [f"cp_switch_{name}" for name in sizing.SWITCH_CLASSES]
    return [cells / f"{name}.spice" for name in names]


def two_pole_tau(ugf_mhz, pm_deg):
    """Time constant in ns of the slower closed-loop pole of wg/(s (1 + s/w2)) whose crossing and margin are those
    given, with both poles real."""
    unity = 2 * math.pi * ugf_mhz * 1e6
    ratio = math.tan(math.radians(90 - pm_deg))
    second = unity / ratio
    bandwidth = unity * math.sqrt(1 + ratio ** 2)
    assert 4 * bandwidth < second, "the margin gives complex poles"
    slow = second / 2 * (1 - math.sqrt(1 - 4 * bandwidth / second))
    return 1e9 / slow


def test_two_pole_tau():
    # one pole alone: 1/(2 pi ugf), and 85 deg puts the second pole at 11.4 ugf and shortens it by 10.1 %
    assert two_pole_tau(10, 89.999) == pytest.approx(1e3 / (2 * math.pi * 10), rel=1e-4)
    assert two_pole_tau(10, 85) == pytest.approx(1e3 / (2 * math.pi * 10) * (1 - 0.101), rel=1e-3)
    with pytest.raises(AssertionError, match="complex"):
        two_pole_tau(10, 70)


# Equal charges into both virtual grounds move the outputs together, and the common-mode loop alone takes them
# back. A loop of one pole does so with a time constant of 1/(2 pi cm_ugf), and a second pole that gives the
# probe's margin would shorten it, by 8 to 12 % at 86 to 84 deg. The measured time constant must lie between
# the two, with 5 % either side for the 1 ns width of the charge and for the decay's slow drift with the level
# it is read at (18.8 ns from 50 %, 19.8 ns from 10 % at tt). The voltage half of the probe alone (18.2 MHz at
# tt) would put 2 pi ugf tau at 2.2. A two-pole loop undershoots by 1.4 % at a margin of 70 deg and not at all
# above 76 deg, so the undershoot must stay under 1 %.
def test_common_mode_step_matches_probe(root, cases, tmp_path):
    require_tool("ngspice")
    deck = bench_deck(root, "loop.sp", loop_cells(root))
    probe = spice.run(deck, tmp_path / "probe", "loop", expect=FIGURES)
    step_case = (cases / "loop_cm_step.spice").read_text().split("\n", 1)[1]
    assert "\n.control" in deck
    step = spice.run(deck.split("\n.control")[0] + "\n" + step_case, tmp_path / "step", "step",
                     expect=STEP_FIGURES)

    ugf, margin = probe["cm_ugf_mhz"][0], probe["cm_pm_deg"][0]
    one_pole = 1e3 / (2 * math.pi * ugf)
    tau = step["cm_step_tau_ns"][0]
    assert 0.95 * two_pole_tau(ugf, margin) < tau < 1.05 * one_pole
    assert step["cm_step_undershoot_pct"][0] < 1
    # a small signal: about 10 mV of common mode from 2 fC
    assert 2 < step["cm_step_peak_mv"][0] < 20
