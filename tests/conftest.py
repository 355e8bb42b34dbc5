import os
import shutil
import subprocess
from pathlib import Path

import pytest

from figpump import behavioural, spice, window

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


# BENCH DECKS
def bench_with(root, bench, case, vdd=3.3):
    body = (root / "benches" / bench).read_text().split("\n", 1)[1]
    return f"* {bench} on {case.name}\n.param vdd={vdd}\n.include {case}\n{body}"


def extracted(root, cell):
    require_tool("signoff")
    result = subprocess.run(["signoff", "extract", "signoff/cp_integrator.toml", cell],
                            cwd=root, capture_output=True, text=True)
    path = root / "build/extracted" / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"signoff extract {cell} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return path


def bench_deck(root, bench, cell_netlists, corner="tt", vdd=3.3):
    """A bench with the kit's models at one corner and the cells' netlists, one path or a list of them."""
    if not isinstance(cell_netlists, (list, tuple)):
        cell_netlists = [cell_netlists]
    body = (root / "benches" / bench).read_text().split("\n", 1)[1]
    includes = "".join(f".include {path}\n" for path in cell_netlists)
    return f"* {bench} at {corner}\n{spice.kit_models(corner)}\n.param vdd={vdd}\n{includes}{body}"


# COMMAND BENCHES
# the deck's own window for a stand-in, which has no ota bench to take one from
STAND_IN_WINDOW_MV = {"window_high_mv": 5, "window_low_mv": 5}


def stand_in(folder, old, new):
    """tests/cases/settle_single_pole.spice with one text replaced, written into folder."""
    text = (CASES / "settle_single_pole.spice").read_text()
    assert old in text
    path = folder / "stand_in.spice"
    path.write_text(text.replace(old, new))
    return path


def windowed_deck(bench, case, parameters=STAND_IN_WINDOW_MV):
    """A command bench's deck on a case, with its window given as parameters."""
    text = bench_with(ROOT, f"{bench}.sp", case)
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return text.replace("\n", f"\n{lines}", 1)


def run_windowed(bench, case, folder, figures, parameters=STAND_IN_WINDOW_MV):
    require_tool("ngspice")
    return spice.run(windowed_deck(bench, case, parameters), folder, bench, expect=figures)


def signoff_environment(folder, netlist):
    """What signoff gives a command bench at tt, with a header of its own in folder."""
    header = folder / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=3.3\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
            "SIGNOFF_CLOAD": "1e-13", "SIGNOFF_VFS": "0.8"}


def fake_window(high, low):
    """The ota bench needs the real cells, so a command's test on a stand-in gives it a window of its own."""
    def corner_window(inputs, folder):
        return window.Window(gain_high_db=70, gain_low_db=70, headroom_high_mv=500, headroom_low_mv=500,
                             window_high_mv=high, window_low_mv=low, balance_mv=0)
    return corner_window
