import importlib.util
import os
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
    """A copy of the figpump package with one fault's patch applied."""
    require_tool("patch")
    shutil.copytree(root / "figpump", tmp_path / "figpump")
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
def emitted_by_patched_copy(root, tmp_path, name, function):
    patched_copy(root, tmp_path, name)
    script = (f"import sys; from figpump import netlist, sizing; "
              f"sys.stdout.write(netlist.{function}(sizing.load(sys.argv[1])))")
    result = subprocess.run([sys.executable, "-c", script, str(root / "sizing/cp_integrator.toml")], cwd=tmp_path,
                            capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    clean = getattr(netlist, function)(sizing.load(root / "sizing/cp_integrator.toml")).splitlines()
    planted = result.stdout.splitlines()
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
