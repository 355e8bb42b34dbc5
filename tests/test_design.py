"""The design command of the equation model: its inputs, their ranges, the rows it judges, and its errors."""

import argparse
import contextlib
import hashlib
import io
import json
import os
import re
import subprocess

import pytest

from figpump import cli, model, spec
from conftest import bench_deck, near, require_tool
from figpump import spice

# Ron given, so that a test reads no switch bench
RON = ("--ron", "6.5")


def figpump(*arguments, cwd):
    """The command run in this process, which spares the start of one interpreter a test; an exception that
    the command does not turn into its one-line error fails the test."""
    out, err, start = io.StringIO(), io.StringIO(), os.getcwd()
    os.chdir(cwd)
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                code = cli.main(list(arguments))
            except SystemExit as ended:
                code = ended.code
    finally:
        os.chdir(start)
    return subprocess.CompletedProcess(arguments, code, out.getvalue(), err.getvalue())


def report(root, *options):
    result = figpump("model", "design", "--json", *options, cwd=root)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def refused(root, *options):
    result = figpump("model", "design", *options, cwd=root)
    assert result.returncode == 2, result.stdout
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    return lines[-1]


# INPUTS AND THEIR ORIGINS
@pytest.mark.ngspice
def test_design_reads_the_sizing_record(root, tmp_path):
    # 6.5 um units: 2 fF/um2 over (6.5 + 0.15) um squared is 88.445 fF; Cs1 holds 2 units and Ci 4
    inputs = report(root, "--runs", str(tmp_path / "runs"))["inputs"]
    assert inputs["cs1"]["value"] == near(2 * 88.445)
    assert inputs["ci"]["value"] == near(4 * 88.445)
    assert inputs["cs1"]["from"].startswith("record, 2 units of 6.5 x 6.5 um")
    assert inputs["ci"]["from"].startswith("record, 4 units of 6.5 x 6.5 um")
    assert inputs["cload"] == {"value": 100.0, "unit": "fF", "from": "specification"}

    # Ron: the switch bench run apart on the committed cells, which the record gives
    require_tool("ngspice")
    cells = [root / "cells" / f"cp_switch_{name}.spice" for name in ("sample", "middle", "join", "reference",
                                                                     "summing")]
    figures = spice.run(bench_deck(root, "switches.sp", cells).replace(".param vdd=3.3", ".param vdd=3.3\n.temp 27"),
                        tmp_path / "apart", "switches")
    path = [figures[f"{position}_ron_kohm"][-1] for position in ("s5", "s6", "s7")]
    assert inputs["ron"]["value"] == near(sum(path) / 3, rel=1e-5)
    assert inputs["ron"]["unit"] == "kohm"
    assert inputs["ron"]["from"].startswith("record, a third of S5 + S6 + S7 = "
                                            + " + ".join(f"{value:.2f}" for value in path) + " kohm")


def test_design_reads_another_record(root, cases):
    # the 7 um case: 2 fF/um2 over 7.15 um squared is 102.245 fF
    inputs = report(root, "--record", str(cases / "sizing_7um.toml"), *RON)["inputs"]
    assert inputs["cs1"]["value"] == near(2 * 102.245)


def test_options_override_the_record_and_defaults(root, monkeypatch):
    # with both capacitors and Ron given, neither the record nor the kit is read
    monkeypatch.delenv("PDK_ROOT", raising=False)
    data = report(root, "--cs1", "100", "--ci", "210", "--ron", "20", "--cload", "0", "--record", "absent.toml")
    inputs = data["inputs"]
    assert inputs["cs1"] == {"value": 100.0, "unit": "fF", "from": "option"}
    assert inputs["ci"] == {"value": 210.0, "unit": "fF", "from": "option"}
    assert inputs["ron"] == {"value": 20.0, "unit": "kohm", "from": "option"}
    assert inputs["cload"] == {"value": 0.0, "unit": "fF", "from": "option"}
    assert inputs["cgate"] == {"value": 30.0, "unit": "fF", "from": "default"}
    assert list(data["trace"]["records"]) == ["limits"]


def test_text_view_names_each_origin(root):
    result = figpump("model", "design", "--cs1", "100", *RON, cwd=root)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("  ")}
    assert lines["cs1"].split()[1:] == ["100", "fF", "option"]
    assert "record, 4 units" in lines["ci"]
    assert lines["cgate"].split()[1:] == ["30", "fF", "default"]
    assert "Ron enters the noise only." in result.stdout


# RANGES
def just_past(value, sense):
    """The next value past a limit that the command prints apart from it."""
    step = max(abs(value) * 1e-6, 1e-9)
    return value + sense * step


LIMITS = [(name, sense) for name in model.RANGES for sense in (-1, 1)]


@pytest.mark.parametrize("name, sense", LIMITS, ids=[f"{name}-{'floor' if sense < 0 else 'ceiling'}"
                                                     for name, sense in LIMITS])
def test_value_just_past_each_limit_is_refused(root, name, sense):
    unit, low, high = model.RANGES[name]
    value = just_past(low if sense < 0 else high, sense)
    line = refused(root, f"{model.option(name)}={value!r}", *RON)
    assert line.endswith(f"argument {model.option(name)}: {value!r} {unit} must be from {low:g} to {high:g} {unit}")


@pytest.mark.ngspice
@pytest.mark.parametrize("name, sense", LIMITS, ids=[f"{name}-{'floor' if sense < 0 else 'ceiling'}"
                                                     for name, sense in LIMITS])
def test_value_at_each_limit_is_solved_or_names_its_option(root, name, sense):
    # a design that fails is blamed with Ron at its default, which runs the switch bench
    _, low, high = model.RANGES[name]
    value = low if sense < 0 else high
    options = (f"{model.option(name)}={value!r}",) + (() if name == "ron" else RON)
    result = figpump("model", "design", *options, cwd=root)
    assert "Traceback" not in result.stderr
    if result.returncode:
        assert result.returncode == 2
        assert result.stderr.startswith("figpump: the design cannot be solved")
        assert f"with {model.option(name)} {value:g} " in result.stderr


@pytest.mark.parametrize("option, value", [
    ("--ron", "1e12"), ("--cwire", "1e20"), ("--cs1", "1e300"), ("--cs1", "1e9"), ("--cwire", "1e12"),
    ("--cs1", "1e-9"), ("--ci", "inf"), ("--target", "nan"),
])
def test_values_that_broke_the_command_name_their_option(root, option, value):
    line = refused(root, f"{option}={value}", *RON)
    assert line.startswith(f"figpump model design: error: argument {option}: {value}")


def test_garbled_value_names_its_option(root):
    assert refused(root, "--ci", "abc", *RON).endswith("argument --ci: 'abc' is not a number of fF")


# BAD RECORDS
@pytest.mark.parametrize("record, message", [
    ("absent.toml", "figpump: absent.toml: no such sizing record"),
    (".", "figpump: .: is a folder, not a sizing record"),
])
def test_bad_record_names_itself(root, record, message):
    assert refused(root, "--record", record, *RON) == message


def test_unequal_split_capacitors_are_refused(root, tmp_path):
    text = (root / "sizing/cp_integrator.toml").read_text().replace("cs2_units = 2", "cs2_units = 3")
    (tmp_path / "record.toml").write_text(text)
    line = refused(root, "--record", str(tmp_path / "record.toml"), *RON)
    assert line.endswith("takes Cs1 = Cs2, not 2 and 3 units")


def slow_record(root, folder, length):
    """The record with S5, S6 and S7 at the narrowest width and the given length."""
    text = (root / "sizing/cp_integrator.toml").read_text()
    for section in ("join", "reference", "summing"):
        block = re.search(rf"\[switch\.{section}\]\n(.*?)\n\n", text, re.S)[1]
        text = text.replace(block, f"nmos_w_um = 0.42\nnmos_l_um = {length}\npmos_w_um = 0.42\npmos_l_um = {length}")
    path = folder / f"slow_{length}.toml"
    path.write_text(text)
    return path


@pytest.mark.ngspice
def test_record_whose_switches_are_past_the_ron_range_names_the_bench(root, tmp_path):
    record = slow_record(root, tmp_path, 20.0)
    line = refused(root, "--record", str(record), "--runs", str(tmp_path / "runs"))
    assert re.fullmatch(rf"figpump: {record}: the switch bench in {tmp_path / 'runs'} gives s5_ron_kohm = [0-9.]+ "
                        r"kohm, outside the range of Ron, 0.01 to 1000 kohm", line)


@pytest.mark.ngspice
def test_record_that_fails_with_every_default_names_the_record(root, tmp_path):
    record = slow_record(root, tmp_path, 10.0)
    line = refused(root, "--record", str(record), "--runs", str(tmp_path / "runs"))
    assert line.startswith("figpump: the design cannot be solved (the CP integrator's switches have a time constant")
    assert line.endswith(f"even with every input at its default and the record {record}")


# UNSOLVABLE DESIGNS
@pytest.mark.ngspice
def test_slow_switches_name_ron(root):
    # 2 Ron Cs1 = 2 x 1 Mohm x 176.9 fF = 354 ns, against 476.3 ns / ln(5000) = 55.9 ns
    line = refused(root, "--ron", "1000")
    assert line == ("figpump: the design cannot be solved (the CP integrator's switches have a time constant of "
                    "354 ns, longer than the 55.9 ns that settles to the target in the window, and the noise model "
                    "takes each phase as settled) with --ron 1000 kohm, which at its default can be solved")


@pytest.mark.ngspice
def test_cause_is_the_option_and_not_the_other_one_given(root):
    line = refused(root, "--cs1", "60000", "--cgate", "10", *RON)
    assert line.endswith("with --cs1 60000 fF, which at its default can be solved")


@pytest.mark.ngspice
def test_two_options_that_fail_together_are_both_named(root):
    # either alone at its default still leaves 177 ns or 260 ns; --cgate plays no part
    line = refused(root, "--cs1", "20000", "--ron", "500", "--cgate", "10")
    assert line.endswith("with --cs1 20000 fF and --ron 500 kohm, which at their defaults can be solved")


def test_switch_time_constant_is_printed_against_its_limit(root):
    cp, conventional = report(root, "--cs1", "100", "--ci", "200", "--ron", "10")["designs"]
    assert cp["switch_tau_ns"] == near(2 * 10e3 * 100e-15 * 1e9)
    assert conventional["switch_tau_ns"] == near(2 * 10e3 * conventional["cs_ff"] * 1e-15 * 1e9)
    assert cp["settled_switch_tau_ns"] == near(476.3 / 8.517193191416238, rel=1e-4)


def test_ron_moves_the_noise_and_not_the_settling(root):
    low, high = (report(root, "--ron", ron)["designs"][0] for ron in ("1", "50"))
    assert low["gm_us"] == high["gm_us"] and low["slew_current_ua"] == high["slew_current_ua"]
    assert high["noise_parts_uv"]["switches"] > low["noise_parts_uv"]["switches"]


# ROWS OF THE SPECIFICATION
@pytest.fixture
def limits(root):
    return spec.load(root / "signoff/cp_integrator.limits.toml")


def judged(limits, cp, conventional, target=0.02):
    designs = [{"k": k, "supply_ua": supply} for k, supply in (cp, conventional)]
    return {row["row"]: row for row in model.rows(designs, limits, target)}


@pytest.mark.parametrize("k, verdict", [(0.475, "met"), (0.4749, "FAIL"), (0.525, "met"), (0.5251, "FAIL")])
def test_coefficient_verdict_at_its_limits(limits, k, verdict):
    assert judged(limits, (k, 10), (0.5, 10))["coefficient"]["verdicts"] == [verdict, "met"]
    assert judged(limits, (0.5, 10), (k, 10))["coefficient"]["verdicts"] == ["met", verdict]


@pytest.mark.parametrize("supply, verdict", [(25.0, "met"), (25.001, "FAIL")])
def test_supply_verdict_at_its_limit(limits, supply, verdict):
    assert judged(limits, (0.5, supply), (0.5, 24))["supply_current"]["verdicts"] == [verdict, "met"]
    assert judged(limits, (0.5, 24), (0.5, supply))["supply_current"]["verdicts"] == ["met", verdict]


@pytest.mark.parametrize("target, verdict", [(0.1, "met"), (0.1001, "FAIL")])
def test_settling_verdict_at_its_limit(limits, target, verdict):
    assert judged(limits, (0.5, 10), (0.5, 10), target)["settling"]["verdicts"] == [verdict, verdict]


def test_rows_in_the_report(root):
    rows = {row["row"]: row for row in report(root, "--ci", "1", "--slew-ratio", "1", "--target", "1", *RON)["rows"]}
    assert rows["coefficient"]["verdicts"][0] == "FAIL"
    assert rows["coefficient"]["values"][0] > 100
    assert rows["supply_current"]["verdicts"] == ["FAIL", "FAIL"]
    assert rows["settling"]["verdicts"] == ["FAIL", "FAIL"]
    met = {row["row"]: row["verdicts"] for row in report(root, *RON)["rows"]}
    assert met == {"coefficient": ["met", "met"], "supply_current": ["met", "met"], "settling": ["met", "met"]}


def test_supply_current_by_hand(root):
    # four times the slew current of one side, and the bias
    cp, conventional = report(root, "--bias", "3", *RON)["designs"]
    for design in (cp, conventional):
        assert design["supply_ua"] == near(4 * design["slew_current_ua"] + 3)
        assert design["slew_current_ua"] == near(0.13 * design["gm_us"])


def test_text_columns_never_run_together(root):
    result = figpump("model", "design", "--cwire", "60000", *RON, cwd=root)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("gm needed"))
    assert [float(word) for word in line.split()[-2:]] == pytest.approx([1673.9, 1415.9], abs=0.1)


# TRACE
def test_report_names_commit_and_records(root):
    data = report(root, *RON)
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    assert data["trace"]["commit"].split()[0] == head.stdout.strip()
    for role, path in (("limits", "signoff/cp_integrator.limits.toml"), ("sizing record", "sizing/cp_integrator.toml")):
        entry = data["trace"]["records"][role]
        assert entry == {"path": path, "sha256": hashlib.sha256((root / path).read_bytes()).hexdigest()}
    text = figpump("model", "design", *RON, cwd=root).stdout.splitlines()
    assert text[0] == f"commit {data['trace']['commit']}"
    assert text[2].startswith("sizing record sizing/cp_integrator.toml sha256 ")


@pytest.mark.parametrize("view", ["table1", "table2"])
def test_table_views_name_their_commit(root, view):
    text = figpump("model", view, cwd=root)
    data = figpump("model", view, "--json", cwd=root)
    assert text.returncode == 0 and data.returncode == 0
    assert text.stdout.startswith("commit ")
    parsed = json.loads(data.stdout)
    assert parsed["trace"]["records"] == {}
    assert len(parsed["rows"]) == {"table1": 2, "table2": 5}[view]


def test_range_type_refuses_in_process():
    convert = model._quantity("cs1")
    with pytest.raises(argparse.ArgumentTypeError, match="0.5 fF must be from 1 to 60000 fF"):
        convert("0.5")
    assert convert("60000") == 60000.0
