"""The design command of the equation model: its inputs, their ranges, the rows it judges, and its errors."""

import argparse
import contextlib
import hashlib
import io
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from figpump import cli, kit, model, netlist, ota, sizing, spec
from conftest import bench_deck, near, require_tool
from figpump import spice

# Ron and the input pair's gate given near the record's, so that a test runs no bench
RON, GATE = ("--ron", "6.5"), ("--cgate", "40")
FIXED = RON + GATE


def fixed_but(name):
    """FIXED without the option of one input, which the test gives itself."""
    return tuple(word for pair in (RON, GATE) if pair[0] != model.option(name) for word in pair)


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


def report(root, *options, code=0):
    result = figpump("model", "design", "--json", *options, cwd=root)
    assert result.returncode == code, result.stderr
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

    # the gate: the record's cp_ota written into the run folder, and the op run apart on the committed cell
    record = sizing.load(root / "sizing/cp_integrator.toml")
    assert (tmp_path / "runs" / "cp_ota.spice").read_text() == netlist.ota_spice(record)
    corner = ota.corners(root / "signoff/cp_integrator.limits.toml")["tt"]
    devices = ota.operating_point(root, record, root / "cells", corner, tmp_path / "apart")
    pair = next(device for device in devices if device.name == "input_p")
    assert pair.count == record.ota["input"].count == 2
    assert inputs["cgate"]["value"] == near(pair.count * pair.values["cgg"] * 1e15, rel=1e-5)
    assert 30 < inputs["cgate"]["value"] < 50
    assert inputs["cgate"]["from"] == (f"record, cp_ota input pair cgg at tt, 2 x {pair.values['cgg'] * 1e15:.2f} fF "
                                       "at the ota bench's operating point on the record's schematic, 3.3 V, 27 C")


def test_design_reads_another_record(root, cases):
    # the 7 um case: 2 fF/um2 over 7.15 um squared is 102.245 fF
    inputs = report(root, "--record", str(cases / "sizing_7um.toml"), *FIXED)["inputs"]
    assert inputs["cs1"]["value"] == near(2 * 102.245)


def test_options_override_the_record_and_defaults(root, monkeypatch):
    # with the capacitors, the gate, the CMFB and Ron given, neither the record nor the kit is read
    monkeypatch.delenv("PDK_ROOT", raising=False)

    def no_bench(*arguments, **options):
        raise AssertionError("a bench ran")
    monkeypatch.setattr(spice, "run", no_bench)
    monkeypatch.setattr(ota, "operating_point", no_bench)
    data = report(root, "--cs1", "100", "--ci", "210", "--ron", "20", "--cload", "0", "--cgate", "35",
                  "--ccmfb", "120", "--record", "absent.toml")
    inputs = data["inputs"]
    assert inputs["cs1"] == {"value": 100.0, "unit": "fF", "from": "option"}
    assert inputs["ci"] == {"value": 210.0, "unit": "fF", "from": "option"}
    assert inputs["ron"] == {"value": 20.0, "unit": "kohm", "from": "option"}
    assert inputs["cload"] == {"value": 0.0, "unit": "fF", "from": "option"}
    assert inputs["cgate"] == {"value": 35.0, "unit": "fF", "from": "option"}
    assert inputs["ccmfb"] == {"value": 120.0, "unit": "fF", "from": "option"}
    assert inputs["cout"] == {"value": 10.0, "unit": "fF", "from": "default"}
    assert list(data["trace"]["records"]) == ["limits"]


def test_text_view_names_each_origin(root):
    result = figpump("model", "design", "--cs1", "180", *FIXED, cwd=root)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("  ")}
    assert lines["cs1"].split()[1:] == ["180", "fF", "option"]
    assert "record, 4 units" in lines["ci"]
    assert "record, 2 held + 1 refresh units" in lines["ccmfb"]
    assert lines["cout"].split()[1:] == ["10", "fF", "default"]
    assert "Ron enters the noise only." in result.stdout


def cmfb_record(root, folder, width, held, refresh):
    text = (root / "sizing/cp_integrator.toml").read_text()
    block = re.search(r"\[cmfb\]\n(.*?)(\n\n|\Z)", text, re.S)[1]
    text = text.replace(block, f"unit_w_um = {width}\nunit_l_um = {width}\nheld_units = {held}\n"
                               f"refresh_units = {refresh}")
    path = folder / f"cmfb_{width}_{held}_{refresh}.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("held, refresh", [(2, 1), (3, 2), (1, 3)])
def test_cmfb_load_is_held_and_refresh_units(root, tmp_path, held, refresh):
    # 2 fF/um2 over 4.65 um squared is 43.245 fF a unit
    record = cmfb_record(root, tmp_path, 4.5, held, refresh)
    entry = report(root, "--record", str(record), *FIXED)["inputs"]["ccmfb"]
    assert entry["value"] == near((held + refresh) * kit.mim_unit(4.5, 4.5) * 1e15)
    assert entry["value"] == near((held + refresh) * 43.245)
    assert entry["from"] == (f"record, {held} held + {refresh} refresh units of 4.5 x 4.5 um in phase 2, 43.25 fF "
                             "at the kit's nominal MiM")


def test_cmfb_load_of_the_record_in_force(root):
    # the 130 fF of the integrator note, Common-mode feedback
    assert report(root, *FIXED)["inputs"]["ccmfb"]["value"] == near(3 * 43.245)


def test_cmfb_load_past_its_range_names_the_record(root, tmp_path):
    # 3750 units of 2 um on each side of each kind fill the core area: 7500 x 2 x 2.15 squared = 69337.5 fF
    record = cmfb_record(root, tmp_path, 2.0, 3750, 3750)
    line = refused(root, "--record", str(record), *FIXED)
    assert line == (f"figpump: {record}: the CMFB of 7500 units of 9.25 fF gives ccmfb = 69337.5 fF, outside the "
                    "range of --ccmfb, 0 to 60000 fF")


def fake_operating_point(cgg, calls):
    """An operating point of every set of the record with the input pair's cgg, that notes each call."""
    def run(root, record, cells, corner, folder):
        calls.append((Path(cells, "cp_ota.spice").read_text(), netlist.ota_spice(record), corner.name, folder))
        values = dict(id=1e-6, vds=1.0, vgs=1.0, vdsat=0.2, vth=0.8, gm=2e-5, gds=1e-7, gmbs=4e-6, cgg=5e-15)
        return [ota.Device(group, label, instance, count, values | ({"cgg": cgg} if group == "input" else {}))
                for group, label, instance, count in ota.sets(record)]
    return run


def test_gate_load_is_the_pair_count_times_cgg(root, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ota, "operating_point", fake_operating_point(17.25e-15, calls))
    runs = tmp_path / "runs"
    entry = report(root, "--runs", str(runs), *RON)["inputs"]["cgate"]
    assert entry["value"] == near(2 * 17.25)
    assert entry["from"] == ("record, cp_ota input pair cgg at tt, 2 x 17.25 fF at the ota bench's operating point "
                             "on the record's schematic, 3.3 V, 27 C")
    [(written, expected, corner, folder)] = calls
    assert written == expected and corner == "tt" and Path(folder) == runs


def test_gate_load_past_its_range_names_the_record(root, tmp_path, monkeypatch):
    monkeypatch.setattr(ota, "operating_point", fake_operating_point(40e-12, []))
    runs = tmp_path / "runs"
    line = refused(root, "--runs", str(runs), *RON)
    assert line == (f"figpump: sizing/cp_integrator.toml: the ota bench's operating point in {runs} gives cgate = "
                    "80000 fF, outside the range of --cgate, 0 to 60000 fF")


def test_help_names_where_the_loads_come_from(root):
    result = figpump("model", "design", "--help", cwd=root)
    assert result.returncode == 0
    help_text = " ".join(result.stdout.split())
    assert "(default one side's cgg times the count of the record's cp_ota input pair" in help_text
    assert "(default the held and refresh units of the record's CMFB at the kit's nominal MiM)" in help_text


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
    line = refused(root, f"{model.option(name)}={value!r}", *fixed_but(name))
    assert line.endswith(f"argument {model.option(name)}: {value!r} {unit} must be from {low:g} to {high:g} {unit}")


@pytest.mark.ngspice
@pytest.mark.parametrize("name, sense", LIMITS, ids=[f"{name}-{'floor' if sense < 0 else 'ceiling'}"
                                                     for name, sense in LIMITS])
def test_value_at_each_limit_is_solved_or_names_its_option(root, name, sense):
    # a design that fails is blamed with Ron and the gate at their defaults, which runs both benches
    _, low, high = model.RANGES[name]
    value = low if sense < 0 else high
    options = (f"{model.option(name)}={value!r}",) + fixed_but(name)
    result = figpump("model", "design", *options, cwd=root)
    assert "Traceback" not in result.stderr
    if result.returncode == 2:
        assert result.stderr.startswith("figpump: the design cannot be solved")
        assert f"with {model.option(name)} {value:g} " in result.stderr
    else:
        # solved: status 1 where a row is missed, 0 where none is
        lines = result.stdout.splitlines()
        assert result.returncode in (0, 1), result.stderr
        assert ("  No row missed." in lines) == (result.returncode == 0)
        assert any(line.startswith("  Missed: ") for line in lines) == (result.returncode == 1)


@pytest.mark.parametrize("option, value", [
    ("--ron", "1e12"), ("--cwire", "1e20"), ("--cs1", "1e300"), ("--cs1", "1e9"), ("--cwire", "1e12"),
    ("--cs1", "1e-9"), ("--ci", "inf"), ("--target", "nan"),
])
def test_values_that_broke_the_command_name_their_option(root, option, value):
    line = refused(root, f"{option}={value}", *FIXED)
    assert line.startswith(f"figpump model design: error: argument {option}: {value}")


def test_garbled_value_names_its_option(root):
    assert refused(root, "--ci", "abc", *FIXED).endswith("argument --ci: 'abc' is not a number of fF")


# BAD RECORDS
@pytest.mark.parametrize("record, message", [
    ("absent.toml", "figpump: absent.toml: no such sizing record"),
    (".", "figpump: .: is a folder, not a sizing record"),
])
def test_bad_record_names_itself(root, record, message):
    assert refused(root, "--record", record, *FIXED) == message


def test_unequal_split_capacitors_are_refused(root, tmp_path):
    text = (root / "sizing/cp_integrator.toml").read_text().replace("cs2_units = 2", "cs2_units = 3")
    (tmp_path / "record.toml").write_text(text)
    line = refused(root, "--record", str(tmp_path / "record.toml"), *FIXED)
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
    cp, conventional = report(root, "--cs1", "100", "--ci", "200", "--ron", "10", *GATE)["designs"]
    assert cp["switch_tau_ns"] == near(2 * 10e3 * 100e-15 * 1e9)
    assert conventional["switch_tau_ns"] == near(2 * 10e3 * conventional["cs_ff"] * 1e-15 * 1e9)
    assert cp["settled_switch_tau_ns"] == near(476.3 / 8.517193191416238, rel=1e-4)


def test_ron_moves_the_noise_and_not_the_settling(root):
    low, high = (report(root, "--ron", ron, *GATE)["designs"][0] for ron in ("1", "50"))
    assert low["gm_us"] == high["gm_us"] and low["slew_current_ua"] == high["slew_current_ua"]
    assert high["noise_parts_uv"]["switches"] > low["noise_parts_uv"]["switches"]


# ROWS OF THE SPECIFICATION
@pytest.fixture
def limits(root):
    return spec.load(root / "signoff/cp_integrator.limits.toml")


def judged(limits, cp, conventional, target=0.02, noise=(20.0, 20.0)):
    designs = [{"k": k, "supply_ua": supply, "noise_uv": uv} for (k, supply), uv in zip((cp, conventional), noise)]
    return {row["row"]: row for row in model.rows(designs, limits, target)}


@pytest.mark.parametrize("k, verdict", [(0.475, "met"), (0.4749, "FAIL"), (0.525, "met"), (0.5251, "FAIL")])
def test_coefficient_verdict_at_its_limits(limits, k, verdict):
    assert judged(limits, (k, 10), (0.5, 10))["coefficient"]["verdicts"] == [verdict, "met"]
    assert judged(limits, (0.5, 10), (k, 10))["coefficient"]["verdicts"] == ["met", verdict]


@pytest.mark.parametrize("supply, verdict", [(25.0, "met"), (25.001, "FAIL")])
def test_supply_verdict_at_its_limit(limits, supply, verdict):
    assert judged(limits, (0.5, supply), (0.5, 24))["supply_current"]["verdicts"] == [verdict, "met"]
    assert judged(limits, (0.5, 24), (0.5, supply))["supply_current"]["verdicts"] == ["met", verdict]


@pytest.mark.parametrize("noise, verdict", [(150.0, "met"), (149.999, "met"), (150.001, "FAIL")])
def test_noise_verdict_at_its_limit(limits, noise, verdict):
    assert judged(limits, (0.5, 10), (0.5, 10), noise=(noise, 140.0))["noise"]["verdicts"] == [verdict, "met"]
    assert judged(limits, (0.5, 10), (0.5, 10), noise=(140.0, noise))["noise"]["verdicts"] == ["met", verdict]
    assert judged(limits, (0.5, 10), (0.5, 10))["noise"]["limit"] == "at most 150 uV"


@pytest.mark.parametrize("target, verdict", [(0.1, "target"), (0.1001, "FAIL")])
def test_settling_verdict_at_its_limit(limits, target, verdict):
    assert judged(limits, (0.5, 10), (0.5, 10), target)["settling"]["verdicts"] == [verdict, verdict]


def rows_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"  {name} "))


def test_settling_line_says_it_is_the_target(root):
    result = figpump("model", "design", *FIXED, cwd=root)
    assert rows_line(result.stdout, "settling") == "  settling        0.02 % target, 0.02 % target  (limit at most 0.1 %)"
    assert "The settling figure is the design target, for which the gm above is solved" in result.stdout
    over = figpump("model", "design", "--target", "0.2", *FIXED, cwd=root)
    assert rows_line(over.stdout, "settling") == "  settling        0.2 % FAIL, 0.2 % FAIL  (limit at most 0.1 %)"
    assert over.stdout.splitlines().count("  Missed: settling.") == 1
    assert over.returncode == 1


def test_rows_in_the_report(root):
    rows = {row["row"]: row for row in report(root, "--ci", "1", "--slew-ratio", "1", "--target", "1", *FIXED,
                                              code=1)["rows"]}
    assert rows["coefficient"]["verdicts"][0] == "FAIL"
    assert rows["coefficient"]["values"][0] > 100
    assert rows["supply_current"]["verdicts"] == ["FAIL", "FAIL"]
    assert rows["settling"]["verdicts"] == ["FAIL", "FAIL"]
    met = {row["row"]: row["verdicts"] for row in report(root, *FIXED)["rows"]}
    assert met == {"coefficient": ["met", "met"], "noise": ["met", "met"], "supply_current": ["met", "met"],
                   "settling": ["target", "target"]}


# EXIT STATUS
def test_design_that_meets_exits_0(root):
    text = figpump("model", "design", *FIXED, cwd=root)
    assert text.returncode == 0, text.stderr
    assert "  No row missed." in text.stdout.splitlines()
    assert not any("FAIL" in row["verdicts"] for row in report(root, *FIXED, code=0)["rows"])


def test_noise_alone_just_over_its_limit_exits_1(root):
    # 3 and 6 fF with no load: 150.4 uV, with every other row met
    options = ("--cs1", "3", "--ci", "6", "--cload", "0", *FIXED)
    rows = {row["row"]: row for row in report(root, *options, code=1)["rows"]}
    assert rows["noise"]["verdicts"] == ["FAIL", "FAIL"]
    assert all(150 < value < 151 for value in rows["noise"]["values"])
    assert [verdict for name in ("coefficient", "supply_current", "settling")
            for verdict in rows[name]["verdicts"]] == ["met", "met", "met", "met", "target", "target"]
    text = figpump("model", "design", *options, cwd=root)
    assert text.returncode == 1
    assert rows_line(text.stdout, "noise") == "  noise           150.39 uV FAIL, 150.39 uV FAIL  (limit at most 150 uV)"
    assert "  Missed: noise." in text.stdout.splitlines()


def test_noise_just_under_its_limit_exits_0(root):
    # 4 and 8 fF with the specified load: 130.0 uV
    rows = {row["row"]: row for row in report(root, "--cs1", "4", "--ci", "8", *FIXED, code=0)["rows"]}
    assert rows["noise"]["verdicts"] == ["met", "met"]
    assert all(120 < value < 150 for value in rows["noise"]["values"])


def test_one_unit_of_cs1_fails_the_noise_and_exits_1(root):
    # the case: 261.8 uV against the 150 uV row
    result = figpump("model", "design", "--cs1", "1", *FIXED, cwd=root)
    assert result.returncode == 1
    assert rows_line(result.stdout, "noise").startswith("  noise           261.77 uV FAIL, 261.77 uV FAIL")
    rows = {row["row"]: row for row in report(root, "--cs1", "1", *FIXED, code=1)["rows"]}
    assert rows["noise"]["verdicts"] == ["FAIL", "FAIL"]


def test_supply_current_by_hand(root):
    # four times the slew current of one side, and the bias
    cp, conventional = report(root, "--bias", "3", *FIXED)["designs"]
    for design in (cp, conventional):
        assert design["supply_ua"] == near(4 * design["slew_current_ua"] + 3)
        assert design["slew_current_ua"] == near(0.13 * design["gm_us"])


def test_text_columns_never_run_together(root):
    # the supply row is missed by far, which ends in status 1
    result = figpump("model", "design", "--cwire", "60000", *FIXED, cwd=root)
    assert result.returncode == 1, result.stderr
    assert "  Missed: supply_current." in result.stdout.splitlines()
    line = next(line for line in result.stdout.splitlines() if line.startswith("gm needed"))
    assert [float(word) for word in line.split()[-2:]] == pytest.approx([1841.53, 1505.63], abs=0.01)


# TRACE
def test_report_names_commit_and_records(root):
    data = report(root, *FIXED)
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    assert data["trace"]["commit"].split()[0] == head.stdout.strip()
    for role, path in (("limits", "signoff/cp_integrator.limits.toml"), ("sizing record", "sizing/cp_integrator.toml")):
        entry = data["trace"]["records"][role]
        assert entry == {"path": path, "sha256": hashlib.sha256((root / path).read_bytes()).hexdigest()}
    text = figpump("model", "design", *FIXED, cwd=root).stdout.splitlines()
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
