"""The common-mode guard that the settle and coef decks share, on the single-pole stand-in: the window given by
the command, the common mode at the first measured edge against it, and a missing cell, for each deck; then
each command stopped by its guard or without signoff's netlist."""

import re
import subprocess
import sys

import pytest

from figpump import coef as coef_command, settle as settle_command, spice, window
from conftest import CASES, ROOT, fake_window, require_tool, run_windowed, signoff_environment, stand_in
from test_coef import FIGURES as COEF_FIGURES, settled_share
from test_settle import FIGURES as SETTLE_FIGURES, error_by_hand

pytestmark = pytest.mark.ngspice

STAND_IN = CASES / "settle_single_pole.spice"


class Deck:
    def __init__(self, name, figures, command, nominal, edge, common_mode=None):
        self.name, self.figures, self.command = name, figures, command
        # (figure, value by hand, relative tolerance) of the first value that the deck prints
        self.nominal = nominal
        # what the guard's message says of where the common mode was read
        self.edge = edge
        # the figure that prints the common mode at the first measured edge, once for each step
        self.common_mode = common_mode

    def __repr__(self):
        return self.name

    def run(self, case, folder, parameters):
        return run_windowed(self.name, case, folder, self.figures, parameters)

    def assert_nominal(self, figures):
        figure, value, rel = self.nominal
        assert figures[figure][0] == pytest.approx(value, rel=rel)


DECKS = [
    Deck("settle", SETTLE_FIGURES, settle_command, ("error_pct", error_by_hand(), 0.1),
         "at the first measured edge, outside", common_mode="output_cm_mv"),
    Deck("coef", COEF_FIGURES, coef_command, ("k", 0.5 * settled_share(), 2e-5),
         "at the first measured edge of the k run, outside"),
]


# COMMON-MODE WINDOW
# an unequal window in both orders, so that a swap of its sides fails
@pytest.mark.parametrize("deck", DECKS, ids=repr)
@pytest.mark.parametrize("high, low, cm_mv", [(6, 4, 5.9), (6, 4, -3.9), (4, 6, 3.9), (4, 6, -5.9)])
def test_common_mode_inside_window(tmp_path, deck, high, low, cm_mv):
    figures = deck.run(stand_in(tmp_path, "cm=0", f"cm={cm_mv}m"), tmp_path / "run",
                       {"window_high_mv": high, "window_low_mv": low})
    if deck.common_mode:
        assert figures[deck.common_mode] == [pytest.approx(cm_mv, abs=1e-3)] * 2
    deck.assert_nominal(figures)


@pytest.mark.parametrize("deck", DECKS, ids=repr)
@pytest.mark.parametrize("high, low, cm_mv", [(6, 4, 6.1), (6, 4, -4.1), (4, 6, 4.1), (4, 6, -6.1)])
def test_common_mode_outside_window(tmp_path, deck, high, low, cm_mv):
    folder = tmp_path / "run"
    with pytest.raises(spice.SpiceError, match=f"error: {deck.name}: the output common mode is") as failure:
        deck.run(stand_in(tmp_path, "cm=0", f"cm={cm_mv}m"), folder, {"window_high_mv": high, "window_low_mv": low})
    printed = re.search(rf"common mode is (\S+) mV from vcm {deck.edge} the window of \+(\S+)/-(\S+) mV",
                        str(failure.value))
    assert printed, str(failure.value)
    assert [float(value) for value in printed.groups()] == [pytest.approx(cm_mv, abs=1e-3), high, low]

    # spice.run raises on the printed line alone, so the exit status is checked on the deck it left
    rerun = subprocess.run(["ngspice", "-b", f"{deck.name}.sp"], cwd=folder, capture_output=True, text=True)
    assert rerun.returncode != 0


@pytest.mark.parametrize("deck", DECKS, ids=repr)
@pytest.mark.parametrize("left_out", ["window_high_mv", "window_low_mv"])
def test_missing_window_fails(tmp_path, deck, left_out):
    parameters = {name: value for name, value in {"window_high_mv": 5, "window_low_mv": 5}.items()
                  if name != left_out}
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        deck.run(STAND_IN, tmp_path, parameters)
    assert f"Undefined parameter [{left_out}]" in (tmp_path / f"{deck.name}.log").read_text()


@pytest.mark.parametrize("deck", DECKS, ids=repr)
@pytest.mark.parametrize("name", ["window_high_mv", "window_low_mv"])
@pytest.mark.parametrize("value", [0, -1, 1650, "garbled"])
def test_window_out_of_range_fails(tmp_path, deck, name, value):
    # the ceiling is the rail, vcm = 1.65 V from either at vdd = 3.3 V
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        deck.run(STAND_IN, tmp_path, {"window_high_mv": 5, "window_low_mv": 5, name: value})
    log = (tmp_path / f"{deck.name}.log").read_text()
    assert f"error: {deck.name}: {name} = " in log or "Undefined parameter [garbled]" in log


@pytest.mark.parametrize("deck", DECKS, ids=repr)
def test_window_just_inside_rail(tmp_path, deck):
    deck.assert_nominal(deck.run(STAND_IN, tmp_path, {"window_high_mv": 1649, "window_low_mv": 1649}))


# NO CELL
@pytest.mark.parametrize("deck", DECKS, ids=repr)
def test_missing_cell_fails(tmp_path, deck):
    case = stand_in(tmp_path, ".subckt cp_integrator ", ".subckt cp_integrator_renamed ")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        deck.run(case, tmp_path / "run", {"window_high_mv": 5, "window_low_mv": 5})


# COMMANDS
@pytest.mark.parametrize("deck", DECKS, ids=repr)
def test_command_stopped_by_window(tmp_path, monkeypatch, capsys, deck):
    require_tool("ngspice")
    monkeypatch.setattr(window, "corner_window", fake_window(2, 5))
    case = stand_in(tmp_path, "cm=0", "cm=2.5m")
    assert deck.command.main(signoff_environment(tmp_path, case)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert f"figpump {deck.name}: " in output.err and "the output common mode is 2.5 mV from vcm" in output.err


@pytest.mark.parametrize("deck", DECKS, ids=repr)
def test_command_without_netlist_fails(tmp_path, deck):
    environment = signoff_environment(tmp_path, STAND_IN)
    del environment["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, "-m", "figpump", deck.name], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "SIGNOFF_NETLIST" in result.stderr
