"""The figpump command as a new user meets it: help, files in the wrong place, and the kit checks."""

import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from figpump import cli, kit
from conftest import near, require_tool


def command_paths(parser, words=()):
    yield words
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, child in action.choices.items():
                yield from command_paths(child, (*words, name))


COMMANDS = list(command_paths(cli.build_parser()))


def figpump(*arguments, cwd, env=None):
    return subprocess.run([sys.executable, "-m", "figpump", *arguments], cwd=cwd, capture_output=True, text=True,
                          env=env)


# HELP
def test_every_command_is_walked():
    assert {(), ("netlist",), ("model", "design"), ("model", "table1"), ("bench", "behavioural")} <= set(COMMANDS)


@pytest.mark.parametrize("words", COMMANDS, ids=lambda words: " ".join(words) or "figpump")
def test_help_of_every_command(words, capsys):
    with pytest.raises(SystemExit) as ended:
        cli.main([*words, "--help"])
    assert ended.value.code == 0
    assert capsys.readouterr().out.startswith("usage: figpump")


# FILES IN THE WRONG PLACE
@pytest.mark.parametrize("option", ["--cells", "--parameters"])
def test_netlist_into_the_wrong_kind_of_path(root, tmp_path, option):
    # a file where the cells folder goes, or a folder where the parameter file goes
    (tmp_path / "afile").write_text("")
    paths = {"--cells": tmp_path / "afile", "--parameters": tmp_path}
    other = {"--cells": ["--parameters", str(tmp_path / "sizing.tcl")], "--parameters": ["--cells", str(tmp_path)]}
    result = figpump("netlist", "sizing/cp_integrator.toml", option, str(paths[option]), *other[option], cwd=root)
    assert result.returncode == 2
    assert result.stderr.startswith(f"figpump: {tmp_path}")
    assert "Traceback" not in result.stderr


def test_bench_into_a_file(root, tmp_path):
    (tmp_path / "afile").write_text("")
    result = figpump("bench", "behavioural", "--folder", str(tmp_path / "afile"), cwd=root)
    assert result.returncode == 2
    assert f"figpump: --folder {tmp_path / 'afile'} is a file, not a folder" in result.stderr


# KIT
def test_design_without_pdk_root_says_what_it_must_hold(root, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = figpump("model", "design", cwd=root)
    assert result.returncode == 2
    assert "PDK_ROOT is not set; it must be the folder that holds sky130A" in result.stderr


def test_wrong_kit_name_names_the_kit(monkeypatch, pdk_root):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError) as error:
        kit.folder()
    message = str(error.value)
    assert message.startswith(f"PDK=nokit: no kit nokit in PDK_ROOT={pdk_root}, which holds ")
    assert "sky130A" in message.split("which holds ", 1)[1]


def test_default_kit_missing_names_the_kit(monkeypatch, tmp_path):
    (tmp_path / "other").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(kit.KitError, match=rf"^the kit sky130A \(PDK is unset\): no kit sky130A in "
                                           rf"PDK_ROOT={tmp_path}, which holds other$"):
        kit.folder()


def test_pdk_root_that_is_no_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="absent is not a folder; it must be the folder that holds sky130A"):
        kit.folder()


def limits_of_kit(root, tmp_path, line):
    text = (root / "signoff/cp_integrator.limits.toml").read_text()
    assert '\nkit = "sky130"\n' in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('\nkit = "sky130"\n', f"\n{line}\n"))
    return path


@pytest.mark.parametrize("line, message", [('kit = "nokit"', "kit = 'nokit', but figpump designs on sky130 "
                                                             "(PDK sky130A); these limits are for another kit"),
                                           ("", "no kit; figpump designs on sky130 (PDK sky130A)")])
@pytest.mark.parametrize("words", [("model", "design", "--spec"), ("ota", "tt", "--limits")])
def test_limits_of_another_kit_are_refused(root, tmp_path, line, message, words):
    path = limits_of_kit(root, tmp_path, line)
    result = figpump(*words, str(path), "--runs", str(tmp_path / "runs"), cwd=root)
    assert result.returncode == 2
    assert result.stderr == f"figpump: {path}: {message}\n"
    assert not (tmp_path / "runs").exists()


def test_kit_without_mim_parameters(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(kit.KitError, match="parameters_cap_nom.spice"):
        kit.mim_nominal()


@pytest.mark.parametrize("line, value", [
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x", 2e-15),
    (".param sw_cap_mim_ca = {1.5e-07}", 1.5e-7),
    (".param sw_cap_mim_ca={3}", 3.0),
])
def test_kit_parameter(line, value):
    assert kit.parameter(f"* models\n{line}\n", "sw_cap_mim_ca", "here") == near(value)


@pytest.mark.parametrize("text", [
    ".param sw_cap_mim_dw = {1.5e-07}\n",                  # another parameter
    ".param sw_cap_mim_ca = {corner_factor*2e-15}\n",      # no leading number
    ".param sw_cap_mim_ca = {2e-15x}\n",                   # garbled number
    "* .param sw_cap_mim_ca = {2e-15}\n",                  # commented out
    "",
])
def test_kit_parameter_refuses_what_it_cannot_read(text):
    with pytest.raises(kit.KitError, match="here: no nominal value of sw_cap_mim_ca"):
        kit.parameter(text, "sw_cap_mim_ca", "here")


@pytest.mark.parametrize("pdk_root, message", [
    ("", "PDK_ROOT is not set; it must be the folder that holds sky130A"),
    ("nowhere", "PDK_ROOT=nowhere is not a folder; it must be the folder that holds sky130A"),
    ("empty", "PDK=sky130A: no kit sky130A in PDK_ROOT=empty, which holds other"),
    ("bare", "PDK=sky130A: the kit has no Magic start-up file bare/sky130A/libs.tech/magic/sky130A.magicrc"),
])
def test_make_stops_on_a_bad_pdk_root_before_the_netlist(root, tmp_path, pdk_root, message):
    require_tool("make")
    build = tmp_path / "build"
    # a kit folder with another kit in it, and one with an empty sky130A
    (tmp_path / "empty/other").mkdir(parents=True)
    (tmp_path / "bare/sky130A").mkdir(parents=True)
    if pdk_root in ("empty", "bare"):
        pdk_root = str(tmp_path / pdk_root)
        message = message.replace(f"={Path(pdk_root).name}", f"={pdk_root}").replace(
            f" {Path(pdk_root).name}/", f" {pdk_root}/")
    result = subprocess.run(["make", "netlist", "layout", f"PDK_ROOT={pdk_root}", "PDK=sky130A", f"BUILD={build}",
                             f"CELLS_DIR={build}/cells"], cwd=root, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout
    assert not build.exists()
