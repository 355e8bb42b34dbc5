"""Inputs of a command bench, its decks, and the corner's window read from the ota bench."""

import pytest

from conftest import CASES, require_tool
from figpump import spice, window

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
               "SIGNOFF_SEED": "", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ",
               "SIGNOFF_CLOAD": "1e-13", "SIGNOFF_VFS": "0.8"}


def environment(tmp_path, netlist=None, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    values = ENVIRONMENT | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                            "SIGNOFF_DIR": str(run)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# INPUTS
def test_inputs_and_parameters(tmp_path):
    inputs = window.signoff_inputs(environment(tmp_path))
    assert inputs.header.name == "header.spice" and inputs.netlist.name == "cells.spice"
    assert inputs.parameters == {"cload": "1e-13", "vfs": "0.8"}


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_input_fails(tmp_path, name):
    with pytest.raises(window.WindowError, match=f"{name} is not set"):
        window.signoff_inputs(environment(tmp_path, **{name: None}))


def test_netlist_that_is_not_a_file_fails(tmp_path):
    with pytest.raises(window.WindowError, match="SIGNOFF_NETLIST = .* is not a file"):
        window.signoff_inputs(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_run_folder_that_is_not_a_folder_fails(tmp_path):
    with pytest.raises(window.WindowError, match="SIGNOFF_DIR = .* is not a folder"):
        window.signoff_inputs(environment(tmp_path, SIGNOFF_DIR=str(tmp_path / "header.spice")))


def test_garbled_parameter_fails(tmp_path):
    with pytest.raises(window.WindowError, match="SIGNOFF_VFS = '0.8V' is not a number"):
        window.signoff_inputs(environment(tmp_path, SIGNOFF_VFS="0.8V"))


# DECKS
def test_compose_puts_the_parameters_after_the_body(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* a bench\n.param vfs=0.5 cload=1f\nr1 a 0 1\n.end\n")
    inputs = window.signoff_inputs(environment(tmp_path))
    lines = window.compose(deck, inputs, {"vfs": 0.7, "extra": 2}).splitlines()
    assert lines[0].startswith("* bench on ")
    assert lines[2] == ".param vdd=3.3"
    assert lines.index(".param vfs=0.5 cload=1f") < lines.index(".param cload=1e-13")
    assert lines[-4:] == [".param cload=1e-13", ".param vfs=0.7", ".param extra=2", ".end"]
    assert lines.count(".end") == 1


@pytest.mark.parametrize("text, message", [(".param a=1\n.end\n", "no title line"), ("* title\nr1 a 0 1\n", "no .end")])
def test_compose_refuses_a_deck_without_title_or_end(tmp_path, text, message):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(window.WindowError, match=message):
        window.compose(deck, window.signoff_inputs(environment(tmp_path)))


# WINDOW
def fake_ota(monkeypatch, **changes):
    figures = {"gain_high_db": [70.0], "gain_low_db": [72.0], "headroom_high_mv": [700.0],
               "headroom_low_mv": [900.0], "window_high_mv": [240.0], "window_low_mv": [400.0],
               "balance_mv": [-2.0]}
    figures.update(changes)
    monkeypatch.setattr(window.spice, "run", lambda *arguments, **keywords: figures)


@pytest.mark.parametrize("name", ["headroom_low_mv", "window_high_mv"])
@pytest.mark.parametrize("value", [0.0, -1.0, 1800.0])
def test_window_figure_outside_its_range_fails(tmp_path, monkeypatch, name, value):
    fake_ota(monkeypatch, **{name: [value]})
    with pytest.raises(window.WindowError, match=f"{name} = .* must be between 0 and 1800"):
        window.corner_window(window.signoff_inputs(environment(tmp_path)), tmp_path / "ota")


def test_window_figure_just_inside_its_range_passes(tmp_path, monkeypatch):
    fake_ota(monkeypatch, headroom_high_mv=[1799.9], window_low_mv=[0.1])
    found = window.corner_window(window.signoff_inputs(environment(tmp_path)), tmp_path / "ota")
    assert (found.headroom_high_mv, found.window_low_mv) == (1799.9, 0.1)


def test_window_figure_printed_twice_fails(tmp_path, monkeypatch):
    fake_ota(monkeypatch, window_low_mv=[400.0, 300.0])
    with pytest.raises(window.WindowError, match="window_low_mv printed 2 times"):
        window.corner_window(window.signoff_inputs(environment(tmp_path)), tmp_path / "ota")


@pytest.mark.ngspice
def test_window_of_the_swing_stand_in(tmp_path):
    # the stand-in's gain is 60 dB at 0.7 V above and 0.9 V below vcm, and its cmref sits 2 mV above balance
    require_tool("ngspice")
    inputs = window.signoff_inputs(environment(tmp_path, netlist=CASES / "ota_swing.spice"))
    found = window.corner_window(inputs, tmp_path / "ota")
    assert found.headroom_high_mv == pytest.approx(700, abs=2)
    assert found.headroom_low_mv == pytest.approx(900, abs=2)
    assert found.window_high_mv == pytest.approx(0.8 * (700 - 400), abs=2)
    assert found.window_low_mv == pytest.approx(0.8 * (900 - 400), abs=2)
    assert found.balance_mv == pytest.approx(-2, abs=0.05)


@pytest.mark.ngspice
def test_window_without_an_ota_fails(tmp_path):
    require_tool("ngspice")
    inputs = window.signoff_inputs(environment(tmp_path))
    with pytest.raises(spice.SpiceError):
        window.corner_window(inputs, tmp_path / "ota")
