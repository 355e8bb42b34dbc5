"""The array generator refuses parameters that it cannot draw, and writes no layout then."""

import os
import subprocess

import pytest

from figpump import netlist, sizing
from conftest import require_tool


def generate(root, pdk_root, folder, parameters):
    require_tool("magic")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.tcl").write_text(parameters)
    rcfile = pdk_root / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/cp_caparray.tcl"],
                            cwd=root, env=os.environ | {"FIGPUMP_BUILD": str(folder)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    return (folder / "gds/cp_caparray.gds").is_file(), result.stdout + result.stderr


@pytest.fixture
def parameters(root):
    return netlist.layout_parameters(sizing.load(root / "sizing/cp_integrator.toml"))


def test_generator_draws_the_record(root, pdk_root, tmp_path, parameters):
    written, log = generate(root, pdk_root, tmp_path / "good", parameters)
    assert written, log[-2000:]


def refused(root, pdk_root, folder, parameters, old, new):
    """The generator's log for the record's parameters with one exit changed; it must write no layout."""
    garbled = parameters.replace(old, new)
    assert garbled != parameters
    written, log = generate(root, pdk_root, folder, garbled)
    assert not written
    return log


def test_exit_from_a_unit_of_another_capacitor_fails(root, pdk_root, tmp_path, parameters):
    log = refused(root, pdk_root, tmp_path, parameters, "{s1_p 2 1 below}", "{s1_p 3 1 below}")
    assert "exit of s1_p: the unit at row 3 column 1 is s2_p" in log


def test_missing_exits_fail(root, pdk_root, tmp_path, parameters):
    cut = "\n".join(line for line in parameters.splitlines() if not line.startswith("set sizing(exits)"))
    written, log = generate(root, pdk_root, tmp_path / "cut", cut + "\n")
    assert not written
    assert 'can\'t read "sizing(exits)"' in log


def test_exit_through_a_shielded_gap_fails(root, pdk_root, tmp_path, parameters):
    # Ci leaving above its lower row would share the gap next to Cs2 with that gap's vss strip
    log = refused(root, pdk_root, tmp_path, parameters, "{i_p 4 1 below}", "{i_p 4 1 above}")
    assert "the gap above row 4 carries one exit and lies between two capacitors" in log
