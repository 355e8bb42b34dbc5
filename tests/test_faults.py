import importlib.util
import shutil
import subprocess

import pytest

from figpump import equations as eq
from conftest import require_tool

# the feedback-factor test holds beta and the time constant within 1 %
TOLERANCE = 0.01


def patched(root, tmp_path, name, module):
    require_tool("patch")
    shutil.copytree(root / "figpump", tmp_path / "figpump")
    result = subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults" / f"{name}.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{name}.patch does not apply: {result.stdout}{result.stderr}")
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
