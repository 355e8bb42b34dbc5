"""The Makefile as a new user meets it: the set-up, another record's cells, and each build's report folder."""

import subprocess
import sys
from pathlib import Path

import pytest

from figpump import netlist, sizing
from conftest import require_tool

CASE = "tests/cases/sizing_7um.toml"


def make(root, *arguments):
    require_tool("make")
    return subprocess.run(["make", "--no-print-directory", "-C", str(root), *arguments], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def first_line(path):
    return Path(path).read_text().split("\n", 1)[0]


# SET-UP
def test_setup_leaves_the_interpreter_untouched(root, tmp_path):
    # a venv's python is a link to the machine's interpreter, whose date touch would rewrite
    found = subprocess.run(["python3", "-c", "import os, sys; print(os.path.realpath(sys.executable))"],
                           capture_output=True, text=True, check=True)
    interpreter = Path(found.stdout.strip())
    before = interpreter.stat().st_mtime_ns
    venv = tmp_path / "venv"
    # pip is replaced by true, so that the test installs nothing; the venv and the stamp are real
    first = make(root, "setup", f"VENV={venv}", "PIP=true")
    assert first.returncode == 0, first.stdout + first.stderr
    assert Path(venv, "bin/python").resolve() == interpreter
    assert interpreter.stat().st_mtime_ns == before
    assert (venv / "figpump.installed").is_file()
    again = make(root, "setup", f"VENV={venv}", "PIP=true")
    assert again.returncode == 0 and "python3 -m venv" not in again.stdout
    assert interpreter.stat().st_mtime_ns == before


# ANOTHER RECORD
def test_readme_sequence_leaves_the_main_layout_to_its_record(root, tmp_path):
    """The README's command for another record, then make layout: the main build keeps its own parameters.

    signoff run in .ci/run checks the main layouts in DRC and LVS after the tests, so after this sequence.
    """
    parameters = root / "build/sizing.tcl"
    before = parameters.read_bytes() if parameters.exists() else None
    written = subprocess.run([sys.executable, "-m", "figpump", "netlist", CASE, "--cells", str(tmp_path / "case")],
                             cwd=root, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    case = sizing.load(root / CASE)
    assert first_line(tmp_path / "case/sizing.tcl").endswith(
        f"parameters {netlist.digest(case)}; do not edit, run make netlist.")
    if before is not None:
        assert parameters.read_bytes() == before
    built = make(root, "layout")
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    main = sizing.load(root / "sizing/cp_integrator.toml")
    assert f"parameters {netlist.digest(main)};" in first_line(parameters)
    assert f"parameters {netlist.digest(case)};" not in parameters.read_text()


def mixed_build(root, folder, cells_record, parameters_record):
    """A build folder whose cells and parameters come from the two records given."""
    cells, build = folder / "cells", folder / "build"
    netlist.write(root / cells_record, cells, folder / "unused.tcl")
    netlist.write(root / parameters_record, folder / "other", build / "sizing.tcl")
    return cells, build


@pytest.mark.parametrize("cells_record, parameters_record, refused", [
    ("sizing/cp_integrator.toml", CASE, "build/sizing.tcl holds the parameters"),
    (CASE, "sizing/cp_integrator.toml", "cells/cp_switch_sample.spice holds the parameters"),
])
def test_layout_of_another_records_parameters_is_refused(root, tmp_path, cells_record, parameters_record, refused):
    cells, build = mixed_build(root, tmp_path, cells_record, parameters_record)
    result = make(root, "layout", f"BUILD={build}", f"CELLS_DIR={cells}")
    assert result.returncode != 0
    message = [line for line in result.stderr.splitlines() if line.startswith("figpump:")]
    assert len(message) == 1 and refused in message[0], result.stdout + result.stderr
    assert "of sizing/cp_integrator.toml; write the cells and parameters of one record with" in message[0]
    assert not (build / "gds").exists()


def test_layout_of_one_record_passes_the_check(root, tmp_path):
    cells, build = mixed_build(root, tmp_path, "sizing/cp_integrator.toml", "sizing/cp_integrator.toml")
    result = make(root, "records", f"BUILD={build}", f"CELLS_DIR={cells}")
    assert result.returncode == 0, result.stdout + result.stderr


# REPORT FOLDERS
def test_each_build_signs_off_into_its_own_report(root):
    main = make(root, "-n", "signoff")
    case = make(root, "-n", "signoff", "BUILD=build/case7", "CELLS_DIR=build/case7/cells")
    whole = make(root, "-n", "case")
    for result in (main, case, whole):
        assert result.returncode == 0, result.stderr
    lines = {name: [line for line in result.stdout.splitlines() if line.startswith("signoff run")]
             for name, result in (("main", main), ("case", case))}
    assert lines["main"] == ["signoff run signoff/cp_integrator.toml -D build=build -D cells=cells -D variant="]
    assert lines["case"] == ["signoff run signoff/cp_integrator.toml -D build=build/case7 -D cells=build/case7/cells "
                             "-D variant=-case7"]
    assert ("signoff run signoff/cp_integrator.toml -D build=build/case7 -D cells=build/case7/cells -D variant=-case7 "
            "--only drc,lvs,spec") in whole.stdout
    assert 'name = "cp_integrator$variant"' in (root / "signoff/cp_integrator.toml").read_text()
