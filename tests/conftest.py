import os
import shutil
from pathlib import Path

import pytest

from figpump import behavioural

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH_FIGURES = pytest.StashKey[list]()


def pytest_terminal_summary(terminalreporter, config):
    """The behavioural bench's table, where a test ran the bench."""
    figures = config.stash.get(BENCH_FIGURES, None)
    if figures is not None:
        terminalreporter.write_sep("=", "behavioural bench")
        terminalreporter.write_line(behavioural.summary(figures))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


def require_tool(name):
    """A missing tool fails the test; it never skips it."""
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        pytest.fail("PDK_ROOT is not set to the kit folder")
    return Path(root)


def near(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=0)
