import collections
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from figpump import equations as eq
from figpump import netlist, sizing
from conftest import require_tool

# the feedback-factor test holds beta and the time constant within 1 %
TOLERANCE = 0.01


def patched_copy(root, tmp_path, name):
    """A copy of the figpump package and the layout generators with one fault's patch applied."""
    require_tool("patch")
    shutil.copytree(root / "figpump", tmp_path / "figpump")
    shutil.copytree(root / "layout", tmp_path / "layout")
    result = subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults" / f"{name}.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{name}.patch does not apply: {result.stdout}{result.stderr}")


def patched(root, tmp_path, name, module):
    """One module of the patched copy, loaded on its own; it must import nothing of the package."""
    patched_copy(root, tmp_path, name)
    where = importlib.util.spec_from_file_location(f"patched_{module}", tmp_path / "figpump" / f"{module}.py")
    copy = importlib.util.module_from_spec(where)
    where.loader.exec_module(copy)
    return copy


@pytest.mark.parametrize("kind", eq.KINDS)
def test_beta_swap_moves_the_prediction(root, tmp_path, kind):
    copy = patched(root, tmp_path, "beta_swap", "equations")
    cs = 8e-12
    clean = eq.phase2(kind, cs, eq.paper_ci(kind, cs))
    planted = copy.phase2(kind, cs, copy.paper_ci(kind, cs))
    assert abs(planted.beta / clean.beta - 1) > 3 * TOLERANCE
    assert abs(copy.time_constant(planted, 2e-3) / eq.time_constant(clean, 2e-3) - 1) > 3 * TOLERANCE


# the patched package runs in a process of its own, as the fault's make netlist runs it
def text_of_patched_copy(root, tmp_path, name, function):
    patched_copy(root, tmp_path, name)
    script = (f"import sys; from figpump import netlist, sizing; "
              f"sys.stdout.write(netlist.{function}(sizing.load(sys.argv[1])))")
    result = subprocess.run([sys.executable, "-c", script, str(root / "sizing/cp_integrator.toml")], cwd=tmp_path,
                            capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    return result.stdout


def emitted_by_patched_copy(root, tmp_path, name, function):
    planted = text_of_patched_copy(root, tmp_path, name, function).splitlines()
    clean = getattr(netlist, function)(sizing.load(root / "sizing/cp_integrator.toml")).splitlines()
    assert len(planted) == len(clean)
    return [(before, after) for before, after in zip(clean, planted) if before != after]


def test_input_l_cut_emits_the_pair_at_the_kit_smallest_l(root, tmp_path):
    changed = emitted_by_patched_copy(root, tmp_path, "input_l_cut", "ota_spice")
    record = sizing.load(root / "sizing/cp_integrator.toml")
    assert len(changed) == 2 * record.ota["input"].count
    for before, after in changed:
        assert before.startswith("xinput_") and before.endswith(" l=2")
        assert after == before[:-len("l=2")] + "l=0.5"


def test_reference_switch_open_ties_off_the_p_side_switch_to_refp(root, tmp_path):
    changed = emitted_by_patched_copy(root, tmp_path, "reference_switch_open", "integrator_spice")
    assert changed == [("xs5_refp_p s1bot_p refp s5_up s5_upb vdd vss cp_switch_reference",
                        "xs5_refp_p s1bot_p refp vss vdd vdd vss cp_switch_reference")]


def test_refresh_switches_open_ties_off_both_switches_to_cmfb(root, tmp_path):
    changed = emitted_by_patched_copy(root, tmp_path, "refresh_switches_open", "cmfb_spice")
    assert [before.split()[0] for before, _ in changed] == ["xs_cmfb_p", "xs_cmfb_n"]
    for before, after in changed:
        assert after == before.replace(" p2d p2db ", " vss vdd ")


# CI DOUBLED
def instance_counts(text):
    """Instances of cp_caparray by group (i_p, s1_n, dummy), and the lines that are no instance."""
    counts, others = collections.Counter(), []
    for line in text.splitlines():
        match = re.fullmatch(r"x(?:c(i|s1|s2)([pn])|(dummy))_\d+ .*", line)
        if match:
            counts[match[3] or f"{match[1]}_{match[2]}"] += 1
        else:
            others.append(line)
    return counts, others


def tcl_rows(parameters, key):
    """The rows of one list parameter of sizing.tcl, each a list of words."""
    line = next(line for line in parameters.splitlines() if line.startswith(f"set sizing({key}) "))
    return [row.split() for row in re.findall(r"\{([^{}]*)\}", line[len(f"set sizing({key}) "):])]


def test_ci_doubled_emits_twice_the_units_of_ci(root, tmp_path):
    record = sizing.load(root / "sizing/cp_integrator.toml")
    clean, clean_others = instance_counts(netlist.caparray_spice(record))
    planted, planted_others = instance_counts(text_of_patched_copy(root, tmp_path, "ci_doubled", "caparray_spice"))
    assert clean["i_p"] == clean["i_n"] == record.capacitor.ci_units
    assert planted["i_p"] == planted["i_n"] == 2 * record.capacitor.ci_units
    for group in ("s1_p", "s2_p", "s1_n", "s2_n"):
        assert planted[group] == clean[group]
    assert planted_others == clean_others

    # the schematic's dummies are those of the pattern that the generator draws
    pattern = tcl_rows(text_of_patched_copy(root, tmp_path / "again", "ci_doubled", "layout_parameters"), "pattern")
    assert planted["dummy"] == sum(row.count("dummy") for row in pattern)


def test_ci_doubled_draws_twice_the_rows_of_ci(root, tmp_path):
    record = sizing.load(root / "sizing/cp_integrator.toml")
    capacitor, clean = record.capacitor, netlist.layout_parameters(record)
    planted = text_of_patched_copy(root, tmp_path, "ci_doubled", "layout_parameters")
    before, after = tcl_rows(clean, "pattern"), tcl_rows(planted, "pattern")
    half = capacitor.ci_units // (2 * capacitor.cs1_units)
    ring, split = ["dummy"], ["s1_p", "s2_p"]
    assert [row[1] for row in before] == ring + ["i_p"] * half + split + ["i_p"] * half + ring
    assert [row[1] for row in after] == ring + ["i_p"] * 2 * half + split + ["i_p"] * 2 * half + ring
    assert {len(row) for row in after} == {len(row) for row in before}
    middle = len(after[0]) // 2
    for row in after:
        assert row[middle + 1:-1] == [group.replace("_p", "_n") for group in row[1:middle]]

    # Ci leaves from its lowest row, and its joins reach every row of it
    ci_rows = [str(index) for index, row in enumerate(after) if row[1] == "i_p"]
    assert ["i_p", ci_rows[-1], "1", "below"] in tcl_rows(planted, "exits")
    assert ["itop_p", "m4", str(middle), *ci_rows] in tcl_rows(planted, "joins")
    assert ["ibot_n", "m2", str(middle), *ci_rows] in tcl_rows(planted, "joins")
    moved = re.compile(r"set sizing\((pattern|exits|joins)\)")
    assert [line for line in clean.splitlines()[1:] if not moved.match(line)] == \
        [line for line in planted.splitlines()[1:] if not moved.match(line)]


# SPLIT CAPACITOR SHORTED
def array_nets(text):
    """Net of each port of cp_caparray, as the integrator connects it."""
    line = next(line for line in text.splitlines() if line.startswith("xarray "))
    words = line.split()
    assert words[-1] == "cp_caparray"
    return dict(zip(netlist.CAPARRAY_PORTS, words[1:-1], strict=True))


def test_split_cap_shorted_puts_both_plates_of_the_p_side_cs2_on_one_net(root, tmp_path):
    changed = emitted_by_patched_copy(root, tmp_path, "split_cap_shorted", "integrator_spice")
    assert [before.split()[0] for before, _ in changed] == ["xarray", "xs4_p", "xs7_p"]
    for before, after in changed[1:]:
        assert after == before.replace("s2bot_p", "s2top_p")

    clean = array_nets("\n".join(before for before, _ in changed))
    planted = array_nets("\n".join(after for _, after in changed))
    assert clean["s2top_p"] != clean["s2bot_p"]
    assert planted["s2top_p"] == planted["s2bot_p"] == "s2top_p"
    # every other port, those of the n side among them, keeps its net
    assert {port: net for port, net in planted.items() if port != "s2bot_p"} == \
        {port: net for port, net in clean.items() if port != "s2bot_p"}


def test_split_cap_shorted_leaves_the_array_schematic_alone(root, tmp_path):
    assert emitted_by_patched_copy(root, tmp_path, "split_cap_shorted", "caparray_spice") == []


def plates(lines):
    """(top, bottom) of every MiM unit, counted."""
    return collections.Counter((words[1], words[2]) for words in map(str.split, lines)
                               if len(words) > 3 and words[3] == netlist.MIM)


def test_split_cap_shorted_draws_the_short_in_the_array(root, pdk_root, tmp_path):
    require_tool("magic")
    patched_copy(root, tmp_path, "split_cap_shorted")
    record = sizing.load(root / "sizing/cp_integrator.toml")
    (tmp_path / "build").mkdir()
    (tmp_path / "build/sizing.tcl").write_text(netlist.layout_parameters(record))
    rcfile = str(pdk_root / "sky130A/libs.tech/magic/sky130A.magicrc")
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/cp_caparray.tcl"], cwd=tmp_path,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert (tmp_path / "build/gds/cp_caparray.gds").is_file(), drawn.stdout[-2000:] + drawn.stderr[-2000:]

    (tmp_path / "extract.tcl").write_text("gds read build/gds/cp_caparray.gds\nload cp_caparray\nextract all\n"
                                         "ext2spice lvs\next2spice -o extracted.spice\nquit -noprompt\n")
    extracted = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"], cwd=tmp_path,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    netlist_path = tmp_path / "extracted.spice"
    assert netlist_path.is_file(), extracted.stdout[-2000:] + extracted.stderr[-2000:]
    assert 'Ports "s2bot_p" and "s2top_p" are electrically shorted' in extracted.stdout + extracted.stderr

    # the schematic's units with the p side's s2bot on s2top, as the patched integrator connects them
    wanted = plates(line.replace("s2bot_p", "s2top_p") for line in netlist.caparray_spice(record).splitlines())
    assert plates(netlist_path.read_text().splitlines()) == wanted
