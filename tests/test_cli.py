"""The figpump command as a new user meets it: help, the design command's inputs, and the kit checks."""

import argparse
import json
import subprocess
import sys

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


# DESIGN INPUTS
def design(root, *options, env=None):
    result = figpump("model", "design", "--json", *options, cwd=root, env=env)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)["inputs"]


def test_design_reads_the_sizing_record(root):
    # 6.5 um units: 2 fF/um2 over (6.5 + 0.15) um squared is 88.445 fF; Cs1 holds 2 units and Ci 4
    inputs = design(root)
    assert inputs["cs1"]["value"] == near(2 * 88.445)
    assert inputs["ci"]["value"] == near(4 * 88.445)
    assert inputs["cs1"]["from"].startswith("record, 2 units of 6.5 x 6.5 um")
    assert inputs["ci"]["from"].startswith("record, 4 units of 6.5 x 6.5 um")
    assert inputs["cload"] == {"value": 100.0, "unit": "fF", "from": "specification"}
    assert inputs["ron"] == {"value": 14.0, "unit": "kohm", "from": "default"}


def test_design_reads_another_record(root, cases):
    # the 7 um case: 2 fF/um2 over 7.15 um squared is 102.245 fF
    inputs = design(root, "--record", str(cases / "sizing_7um.toml"))
    assert inputs["cs1"]["value"] == near(2 * 102.245)


def test_options_override_the_record_and_defaults(root, monkeypatch):
    # with both capacitors given, neither the record nor the kit is read
    monkeypatch.delenv("PDK_ROOT", raising=False)
    inputs = design(root, "--cs1", "100", "--ci", "210", "--ron", "20", "--cload", "0", "--record", "absent.toml")
    assert inputs["cs1"] == {"value": 100.0, "unit": "fF", "from": "option"}
    assert inputs["ci"] == {"value": 210.0, "unit": "fF", "from": "option"}
    assert inputs["ron"] == {"value": 20.0, "unit": "kohm", "from": "option"}
    assert inputs["cload"] == {"value": 0.0, "unit": "fF", "from": "option"}
    assert inputs["cgate"] == {"value": 30.0, "unit": "fF", "from": "default"}


def test_text_view_names_each_origin(root):
    result = figpump("model", "design", "--cs1", "100", cwd=root)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("  ")}
    assert lines["cs1"].split()[1:] == ["100", "fF", "option"]
    assert "record, 4 units" in lines["ci"]
    assert lines["cgate"].split()[1:] == ["30", "fF", "default"]


@pytest.mark.parametrize("option, value, message", [
    ("--cs1", "-5", "argument --cs1: -5 fF must be above 0"),
    ("--cs1", "0", "argument --cs1: 0 fF must be above 0"),
    ("--ron", "0", "argument --ron: 0 kohm must be above 0"),
    ("--cgate", "-0.001", "argument --cgate: -0.001 fF must be at least 0"),
    ("--plate", "100", "argument --plate: 100 % must be below 100 %"),
    ("--target", "100.1", "argument --target: 100.1 % must be below 100 %"),
    ("--ci", "abc", "argument --ci: 'abc' is not a number of fF"),
    ("--ci", "nan", "argument --ci: nan is not a number of fF"),
])
def test_out_of_range_option_names_itself(root, option, value, message):
    result = figpump("model", "design", f"{option}={value}", cwd=root)
    assert result.returncode == 2
    assert message in result.stderr


def test_option_at_its_limit_passes(root):
    inputs = design(root, "--cgate", "0", "--plate", "99.9", "--target", "0.001")
    assert inputs["cgate"]["value"] == 0.0 and inputs["plate"]["value"] == 99.9


@pytest.mark.parametrize("record, message", [
    ("absent.toml", "absent.toml: no such sizing record"),
    (".", ": is a folder, not a sizing record"),
])
def test_bad_record_names_itself(root, record, message):
    result = figpump("model", "design", "--record", record, cwd=root)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_unequal_split_capacitors_are_refused(root, tmp_path):
    text = (root / "sizing/cp_integrator.toml").read_text().replace("cs2_units = 2", "cs2_units = 3")
    (tmp_path / "record.toml").write_text(text)
    result = figpump("model", "design", "--record", str(tmp_path / "record.toml"), cwd=root)
    assert result.returncode == 2
    assert "takes Cs1 = Cs2, not 2 and 3 units" in result.stderr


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


def test_wrong_kit_name(monkeypatch, pdk_root):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match=f"PDK_ROOT={pdk_root} holds no nokit"):
        kit.folder()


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
    ("nowhere", "no Magic start-up file nowhere/sky130A/libs.tech/magic/sky130A.magicrc: "
                "PDK_ROOT must be the folder that holds sky130A"),
])
def test_make_stops_on_a_bad_pdk_root_before_the_netlist(root, tmp_path, pdk_root, message):
    require_tool("make")
    build = tmp_path / "build"
    result = subprocess.run(["make", "netlist", "layout", f"PDK_ROOT={pdk_root}", "PDK=sky130A", f"BUILD={build}",
                             f"CELLS_DIR={build}/cells"], cwd=root, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout
    assert not build.exists()
