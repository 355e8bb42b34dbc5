"""Running an ngspice deck in batch mode and reading the figures it prints."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# a value ngspice could not read is only warned about, and the element is then simulated with what was left
ERROR = re.compile(r"^\s*((error|fatal)\b|warning, can't find model|unknown (subckt|model|device))", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def kit_models(corner="tt"):
    """The .lib line of the kit's combined model file, which loads several times faster than libs.tech/ngspice."""
    try:
        library = kit.folder() / "libs.tech/combined/sky130.lib.spice"
    except kit.KitError as error:
        raise SpiceError(str(error)) from None
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    return f".lib {library} {corner}"


def parse_figures(text, deck="deck"):
    """Every 'name = number' line; a name printed twice keeps both values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{deck}: {name} = {word!r} is not a number") from None
        if math.isnan(value) or math.isinf(value):
            raise SpiceError(f"{deck}: {name} is {word}")
        figures.setdefault(name, []).append(value)
    return figures


def run(deck_text, folder, name="deck", expect=()):
    """Run one deck in its own folder and return its figures; any error or a missing figure raises."""
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{name} in {folder}: ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    log = folder / f"{name}.log"
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    where = f"{name} in {folder}"
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise SpiceError(f"{where}: ngspice failed ({detail})")
    figures = parse_figures(result.stdout, where)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return figures
