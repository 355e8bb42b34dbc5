"""The loop bench on a stand-in amplifier of known gain and two known poles, against the loop gain by hand."""

import cmath
import math

import pytest
from scipy.optimize import brentq

from figpump import spice
from conftest import CASES, ROOT, bench_with, require_tool

pytestmark = pytest.mark.ngspice

FIGURES = ["loop_db", "ugf_mhz", "pm_deg"]

# STAND-IN
# the values of tests/cases/loop_two_pole.spice, per side, with the poles in hertz
CS1, CS2, CI = 180e-15, 180e-15, 360e-15
A0, P1, P2 = 1000, 20e3, 20e6
BETA = CI / (CI + CS1 * CS2 / (CS1 + CS2))
LOAD = 100e-15 + CI * (1 - BETA)  # the bench's cload and Ci in series with the sampling capacitors


def stand_in(cases, folder, old, new):
    text = (cases / "loop_two_pole.spice").read_text()
    assert old in text
    path = folder / "loop_stand_in.spice"
    path.write_text(text.replace(old, new))
    return path


def loop(root, case, folder):
    require_tool("ngspice")
    return spice.run(bench_with(root, "loop.sp", case), folder, "loop", expect=FIGURES)


def by_hand(p2=P2, rout=0):
    """Unity crossing in MHz and phase margin in degrees of A0 beta / ((1 + s/p1)(1 + s/p2)), with the pole of the
    output resistance on the load it sees."""
    def gain(f):
        return A0 * BETA / ((1 + 1j * f / P1) * (1 + 1j * f / p2) * (1 + 2j * math.pi * f * rout * LOAD))

    unity = brentq(lambda f: abs(gain(f)) - 1, 1e6, 1e8)
    return unity / 1e6, 180 + math.degrees(cmath.phase(gain(unity)))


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
    # 20 kohm into 172 fF is a third pole at 46 MHz, where the voltage drive alone would read 11 degrees high
    bench = loop(root, stand_in(cases, tmp_path, "rout=1m", "rout=20k"), tmp_path / "run")
    assert bench["pm_deg"][0] == pytest.approx(by_hand(rout=20e3)[1], abs=2)


# NO FIGURE
@pytest.mark.parametrize("old, new", [("a0=1000", "a0=1"), ("cp_ota", "cp_amplifier")],
                         ids=["below_unity", "no_ota"])
def test_unmeasured_loop_fails(root, cases, tmp_path, old, new):
    with pytest.raises(spice.SpiceError, match="loop in .*ngspice failed"):
        loop(root, stand_in(cases, tmp_path, old, new), tmp_path / "run")
