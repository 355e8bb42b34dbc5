"""The coef bench on the settle bench's single-pole stand-in, against its coefficients by hand."""

import math

import pytest

from figpump import coef as coef_command, spice, window
from conftest import (CASES, ROOT, STAND_IN_WINDOW_MV, fake_window, require_tool, run_windowed, signoff_environment,
                      stand_in)

pytestmark = pytest.mark.ngspice

COEFFICIENTS = ["k", "k_in", "k_dac"]
FIGURES = COEFFICIENTS + ["offset_mv"]
WINDOW_MV = STAND_IN_WINDOW_MV

# STAND-IN
# tests/cases/settle_single_pole.spice charges towards 0.5 (v(inp,inn) + the DAC level) while p2d is high, with
# a time constant of 65 ns. The DAC level is (refp - refn)/2, and its negative with d low.
TAU = 65e-9
PERIOD = 1 / 1.024e6
HALF = PERIOD / 2
INPUT_WEIGHT = "0.5*(v(inp,inn) + 0.5*v(refp,refn)"
DAC_SENSE = "(1 - 2*u(v(d,vss) - v(vdd,vss)/2))"


def settled_share(tau=TAU):
    """Share of the step reached at the bench's sample, period - 5 ns, from the stand-in's switch closing when
    p2d crosses vdd/2 half-way up its edge at half + 7.5 ns."""
    return 1 - math.exp(-((PERIOD - 5e-9) - (HALF + 7.5e-9)) / tau)


def coef(case, folder, parameters=WINDOW_MV):
    return run_windowed("coef", case, folder, FIGURES, parameters)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return coef(CASES / "settle_single_pole.spice", tmp_path_factory.mktemp("coef"))


def test_each_coefficient_of_the_stand_in(nominal):
    # 0.066 % short of 0.5 at the sample, the settle bench's error by hand
    assert settled_share() == pytest.approx(1 - 0.00066, abs=1e-5)
    for name in COEFFICIENTS:
        assert nominal[name] == [pytest.approx(0.5 * settled_share(), rel=2e-5)]
    assert nominal["offset_mv"] == [pytest.approx(0, abs=0.005)]


# Unequal path weights in both orders, so that k_in and k_dac swapped, or k taken from one path alone, fail. The
# last is the stand-in with the DAC at full weight on one side, the figures of Cs2 shorted on one side: the
# full-scale step reads 0.625 while the input path keeps 0.5.
@pytest.mark.parametrize("input_weight, dac_weight", [(0.6, 0.4), (0.4, 0.6), (0.5, 0.75)])
def test_paths_read_apart(tmp_path, input_weight, dac_weight):
    old = f"{INPUT_WEIGHT}*{DAC_SENSE})"
    new = f"{input_weight}*v(inp,inn) + {dac_weight}*0.5*v(refp,refn)*{DAC_SENSE}"
    bench = coef(stand_in(tmp_path, old, new), tmp_path / "run")
    share = settled_share()
    assert bench["k_in"] == [pytest.approx(input_weight * share, rel=2e-5)]
    assert bench["k_dac"] == [pytest.approx(dac_weight * share, rel=2e-5)]
    # the full-scale step is the sum of the two paths over 2 vfs
    assert bench["k"] == [pytest.approx((input_weight + dac_weight) / 2 * share, rel=2e-5)]


@pytest.mark.parametrize("offset_mv", [2, -3])
def test_offset_step(tmp_path, offset_mv):
    # A step that the stand-in takes with neither input nor reference reads as offset_mv, and moves k by half
    # of it over 2 vfs and each path by all of it over vfs.
    bench = coef(stand_in(tmp_path, f"{INPUT_WEIGHT}*{DAC_SENSE})", f"{INPUT_WEIGHT}*{DAC_SENSE}) + {offset_mv}m"),
                 tmp_path / "run")
    share, vfs = settled_share(), 0.8
    assert bench["offset_mv"] == [pytest.approx(offset_mv * share, abs=0.005)]
    assert bench["k"] == [pytest.approx((0.5 + offset_mv * 1e-3 / (2 * vfs)) * share, rel=2e-5)]
    assert bench["k_in"] == [pytest.approx((0.5 + offset_mv * 1e-3 / vfs) * share, rel=2e-5)]
    assert bench["k_dac"] == [pytest.approx((0.5 + offset_mv * 1e-3 / vfs) * share, rel=2e-5)]


def test_slow_step_reads_short(tmp_path):
    # at a time constant of 160 ns the sample is 5.2 % short, which the coefficient row then sees
    bench = coef(stand_in(tmp_path, "tau=65n", "tau=160n"), tmp_path / "run")
    assert 1 - settled_share(160e-9) == pytest.approx(0.052, abs=0.001)
    assert bench["k"] == [pytest.approx(0.5 * settled_share(160e-9), rel=1e-4)]


def test_swapped_dac_sense(tmp_path):
    # with the sense of d reversed the DAC cancels the input on the full-scale step and k_dac turns negative
    bench = coef(stand_in(tmp_path, DAC_SENSE, "(2*u(v(d,vss) - v(vdd,vss)/2) - 1)"), tmp_path / "run")
    assert bench["k"] == [pytest.approx(0, abs=1e-6)]
    assert bench["k_dac"] == [pytest.approx(-0.5 * settled_share(), rel=2e-5)]
    assert bench["k_in"] == [pytest.approx(0.5 * settled_share(), rel=2e-5)]


def test_swapped_clock_edge(tmp_path):
    # charging on p1d, the state charges in phase 1 before the first measured edge and holds through phase 2
    bench = coef(stand_in(tmp_path, "target charge p2d", "target charge p1d"), tmp_path / "run")
    assert bench["k"] == [pytest.approx(0, abs=1e-6)]


# The common-mode window's guard and a missing cell are tested in tests/test_window_guard.py.


# COEF COMMAND
def test_command_on_stand_in(tmp_path, monkeypatch, capsys):
    require_tool("ngspice")
    monkeypatch.setattr(window, "corner_window", fake_window(6.5, 4.25))
    assert coef_command.main(signoff_environment(tmp_path, CASES / "settle_single_pole.spice")) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    assert sorted(printed) == sorted(FIGURES + ["window_high_mv", "window_low_mv"])
    for name in COEFFICIENTS:
        assert printed[name] == [pytest.approx(0.5 * settled_share(), rel=2e-5)]
    assert printed["window_high_mv"] == [6.5] and printed["window_low_mv"] == [4.25]
    composed = (tmp_path / "coef" / "coef.sp").read_text()
    assert ".param window_high_mv=6.5\n.param window_low_mv=4.25\n" in composed


def test_figure_printed_twice_fails(tmp_path, monkeypatch):
    # a deck that prints k once more than the command reads must fail rather than hand signoff two values
    require_tool("ngspice")
    monkeypatch.setattr(window, "corner_window", fake_window(6.5, 4.25))
    bench = tmp_path / "coef_twice.sp"
    text = (ROOT / "benches/coef.sp").read_text()
    assert '  echo "$name = $&value"\n' in text
    bench.write_text(text.replace('  echo "$name = $&value"\n', '  echo "$name = $&value"\n  echo "k = 1"\n'))
    inputs = window.signoff_inputs(signoff_environment(tmp_path, CASES / "settle_single_pole.spice"))
    with pytest.raises(spice.SpiceError, match="k printed 4 times, not 1"):
        coef_command.measure(inputs, bench)
