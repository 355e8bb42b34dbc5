"""The common-mode window of a corner, and the decks of command benches built on signoff's header and netlist."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

PROJECT = Path(__file__).resolve().parent.parent
OTA_BENCH = PROJECT / "benches" / "ota.sp"
WINDOW_FIGURES = ("gain_high_db", "gain_low_db", "headroom_high_mv", "headroom_low_mv", "window_high_mv",
                  "window_low_mv", "balance_mv")
HALF_SUPPLY_MV = 1800
# variables of a command's environment that are not parameters of its decks
NOT_PARAMETERS = {"HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT"}


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Inputs:
    header: Path
    netlist: Path
    folder: Path
    parameters: dict


@dataclass(frozen=True)
class Window:
    gain_high_db: float
    gain_low_db: float
    headroom_high_mv: float
    headroom_low_mv: float
    window_high_mv: float
    window_low_mv: float
    balance_mv: float


def signoff_inputs(environ=os.environ):
    """The header, netlist, run folder and deck parameters that signoff gives a command bench."""
    paths = {}
    for name in ("HEADER", "NETLIST", "DIR"):
        value = environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise WindowError(f"SIGNOFF_{name} is not set; the command runs as a signoff bench")
        paths[name] = Path(value)
    for name in ("HEADER", "NETLIST"):
        if not paths[name].is_file():
            raise WindowError(f"SIGNOFF_{name} = {paths[name]} is not a file")
    if not paths["DIR"].is_dir():
        raise WindowError(f"SIGNOFF_DIR = {paths['DIR']} is not a folder")

    parameters = {}
    for key, value in sorted(environ.items()):
        if not key.startswith("SIGNOFF_") or key[len("SIGNOFF_"):] in NOT_PARAMETERS:
            continue
        name = key[len("SIGNOFF_"):].lower()
        try:
            float(value)
        except ValueError:
            raise WindowError(f"{key} = {value!r} is not a number") from None
        parameters[name] = value
    return Inputs(paths["HEADER"], paths["NETLIST"], paths["DIR"], parameters)


def compose(deck, inputs, extra=None):
    """A bench deck on signoff's header and netlist. The parameters go after the body, where the last
    definition wins, as when signoff runs the deck itself."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise WindowError(f"{deck} has no title line")
    body = lines[1:]
    ends = [number for number, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise WindowError(f"{deck} has no .end line")
    body = body[:ends[-1]]

    parameters = dict(inputs.parameters)
    parameters.update({name: f"{value:.9g}" if isinstance(value, float) else str(value)
                       for name, value in (extra or {}).items()})
    header = inputs.header.read_text()
    return "\n".join([f"* {deck.stem} on {inputs.netlist.name}", header.rstrip("\n"),
                      f".include {inputs.netlist}", *body,
                      *(f".param {name}={value}" for name, value in parameters.items()), ".end", ""])


def corner_window(inputs, folder):
    """The ota bench on the same header and netlist: the gain at the excursion, the headroom and the window."""
    figures = spice.run(compose(OTA_BENCH, inputs), folder, "ota", expect=WINDOW_FIGURES)
    values = {}
    for name in WINDOW_FIGURES:
        if len(figures[name]) != 1:
            raise WindowError(f"ota in {folder}: {name} printed {len(figures[name])} times")
        values[name] = figures[name][0]
    for name in ("headroom_high_mv", "headroom_low_mv", "window_high_mv", "window_low_mv"):
        if not 0 < values[name] < HALF_SUPPLY_MV:
            raise WindowError(f"ota in {folder}: {name} = {values[name]:g} must be between 0 and "
                              f"{HALF_SUPPLY_MV:g} mV, half the highest supply")
    return Window(**values)


def run_on_window(bench, inputs, name, figures, count):
    """A command bench's deck run on the corner's window from the ota bench: each figure printed count times,
    as a list, and the window that the deck was given."""
    corner = corner_window(inputs, inputs.folder / "ota")
    used = {"window_high_mv": corner.window_high_mv, "window_low_mv": corner.window_low_mv}
    folder = inputs.folder / name
    found = spice.run(compose(bench, inputs, extra=used), folder, name, expect=figures)
    for figure in figures:
        if len(found[figure]) != count:
            raise spice.SpiceError(f"{name} in {folder}: {figure} printed {len(found[figure])} times, not {count}")
    return {figure: found[figure] for figure in figures}, used


def print_command(command, measure, environ):
    """The main of a command bench: its figures and the window it used, one "name = value" line each, or one
    line on standard error and exit status 1."""
    try:
        found, used = measure(signoff_inputs(environ))
    except (WindowError, spice.SpiceError, OSError) as error:
        print(f"figpump {command}: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.10g}")
    for name, value in used.items():
        print(f"{name} = {value:.10g}")
    return 0
