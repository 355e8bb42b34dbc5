import json
import subprocess
import sys

import pytest

from figpump import spec
from conftest import near


@pytest.fixture
def limits(root):
    return (root / "signoff/cp_integrator.limits.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_project_specification(root):
    specification = spec.load(root / "signoff/cp_integrator.limits.toml")
    assert specification.noise_max == near(150e-6)
    assert (specification.band, specification.fs) == (4e3, 1.024e6)
    assert specification.osr == near(128)
    assert specification.temp == near(300.15)
    assert specification.cload == near(100e-15)
    assert specification.vfs == near(0.8)
    assert specification.settle_max == near(1e-3)
    assert (specification.k_min, specification.k_max) == (0.475, 0.525)
    assert specification.supply_max == near(25e-6)


def test_missing_file_names_it(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.toml: no such specification"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_names_it(tmp_path, limits):
    with pytest.raises(spec.SpecError, match="limits.toml: not TOML"):
        spec.load(write(tmp_path, limits.replace('max = 150', 'max = = 150')))


@pytest.mark.parametrize("old, new, message", [
    ('max = 150\nunit = "uV"', "max = 150", "noise has no unit"),
    ('max = 150\nunit = "uV"', 'max = 150\nunit = "dB"', "noise has unit 'dB'"),
    ('max = 0.1\nunit = "%"', "max = 0.1", "settling has no unit"),
    ("0 to 4 kHz at fs 1.024 MHz", "0 to 4 at fs 1.024", "gives no band"),
    ("0 to 4 kHz at fs 1.024 MHz", "0 to 4 MHz at fs 1.024 MHz", "has a band"),
    ('max = 150\nunit = "uV"', 'max = "150"\nunit = "uV"', "noise.max = '150' is not a number"),
    ('max = 0.1\nunit = "%"', 'max = 0.0\nunit = "%"', "settling.max = 0 must be above 0"),
    ("at = {cload = 1e-13, vfs = 0.8}\n\n[[spec]]\nname = \"ota_gain\"",
     "at = {cload = 1e-13}\n\n[[spec]]\nname = \"ota_gain\"", "settling.at.vfs is missing"),
    ("at = {cload = 1e-13, vfs = 0.8}\n\n[[spec]]\nname = \"ota_gain\"",
     "at = {cload = -1e-13, vfs = 0.8}\n\n[[spec]]\nname = \"ota_gain\"", "settling.at.cload = -1e-13 must be above 0"),
    ('figure = "settle.error_pct"', 'figure = "settle.error"', "no \\[\\[spec\\]\\] row of settle.error_pct"),
    ('name = "coefficient"\n', 'name = "coefficient_typical"\n', "no \\[\\[spec\\]\\] row of coef.k named coefficient"),
    ('min = 0.475\nmax = 0.525\nabout = "Integrator coefficient from', 'min = 0.525\nmax = 0.475\nabout = "Integrator coefficient from',
     "coefficient has min 0.525 not below max 0.475"),
    ('min = 0.475\nmax = 0.525\nabout = "Integrator coefficient from', 'max = 0.525\nabout = "Integrator coefficient from',
     "coefficient.min is missing"),
    ('figure = "settle.idd_ua"', 'figure = "settle.idd"', "no \\[\\[spec\\]\\] row of settle.idd_ua"),
    ('max = 25\nunit = "uA"', 'max = 25\nunit = "A"', "supply_current has unit 'A'"),
    ('max = 25\nunit = "uA"', 'max = -25\nunit = "uA"', "supply_current.max = -25 must be above 0"),
])
def test_bad_specification_names_the_row(tmp_path, limits, old, new, message):
    assert old in limits
    with pytest.raises(spec.SpecError, match=message):
        spec.load(write(tmp_path, limits.replace(old, new, 1)))


def figpump(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "figpump", *arguments], cwd=cwd, capture_output=True, text=True)


def test_model_command_fails_on_a_missing_specification(root, tmp_path):
    result = figpump("model", "design", "--spec", str(tmp_path / "absent.toml"), cwd=root)
    assert result.returncode == 2
    assert "absent.toml: no such specification" in result.stderr


def test_model_command_fails_on_a_negative_capacitance(root):
    result = figpump("model", "design", "--cgate", "-30", cwd=root)
    assert result.returncode == 2
    assert "argument --cgate: -30 fF must be from 0 to 60000 fF" in result.stderr


def test_model_command_prints_json(root):
    result = figpump("model", "design", "--json", "--ron", "6.5", cwd=root)
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    cp, conventional = report["designs"]
    assert cp["noise_uv"] == near(conventional["noise_uv"], rel=1e-4)
    assert [row["case"] for row in report["saving"]] == ["specified load", "no external load", "capacitors only"]
