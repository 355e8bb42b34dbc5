"""Files and nominal figures of the process kit under PDK_ROOT."""

import functools
import math
import os
import re
from pathlib import Path

MIM_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_nom.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# transistor models of the benches' combined library, and the binned pm3 ones of the kit's ngspice library
COMBINED_FETS = "libs.tech/combined/continuous/models_fet.spice"
BINNED_FETS = "libs.ref/sky130_fd_pr/spice/{device}__tt.pm3.spice"
NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)"
# signoff's name of the transistor-level kit, the kit of every limits file that figpump designs to
LIMITS_KIT = "sky130"


class KitError(RuntimeError):
    pass


def name():
    return os.environ.get("PDK") or "sky130A"


def _named():
    return f"PDK={name()}" if os.environ.get("PDK") else f"the kit {name()} (PDK is unset)"


def folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must be the folder that holds {name()}")
    path = Path(root, name())
    if not path.is_dir():
        if not Path(root).is_dir():
            raise KitError(f"PDK_ROOT={root} is not a folder; it must be the folder that holds {name()}")
        held = sorted(item.name for item in Path(root).iterdir() if item.is_dir())
        raise KitError(f"{_named()}: no kit {name()} in PDK_ROOT={root}, which holds "
                       f"{', '.join(held) or 'no kit'}")
    return path


def check_limits(value, path):
    """The kit of a limits file must be the one that figpump designs on."""
    if value is None:
        raise KitError(f"{path}: no kit; figpump designs on {LIMITS_KIT} (PDK {name()})")
    if value != LIMITS_KIT:
        raise KitError(f"{path}: kit = {value!r}, but figpump designs on {LIMITS_KIT} (PDK {name()}); "
                       f"these limits are for another kit")


def parameter(text, key, where):
    """The nominal value of a kit parameter written '.param key = {value+corner_factor*...}'."""
    match = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)\s*[+}}]", text, re.M)
    if not match:
        raise KitError(f"{where}: no nominal value of {key}")
    return float(match[1])


def mim_nominal():
    """Area capacitance (F/um2) and edge bias (um) of cap_mim_m3_1 at the nominal MiM corner."""
    path = folder() / MIM_PARAMETERS
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror or error}") from None
    area = parameter(text, "sw_cap_mim_ca", path)
    bias = parameter(text, "sw_cap_mim_dw", path) * 1e6
    if area <= 0:
        raise KitError(f"{path}: sw_cap_mim_ca = {area:g} F/um2 is not above 0")
    return area, bias


def mim_unit(width_um, length_um):
    """Capacitance of one MiM unit at the nominal corner, F; the model widens each side by the edge bias."""
    area, bias = mim_nominal()
    return area * (width_um + bias) * (length_um + bias)


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror or error}") from None


def model_bins(text, where):
    """(wmin, wmax, lmin, lmax) in um of every .model card of text."""
    bins = []
    for card in re.findall(r"^\.model\s.*\n(?:(?:\+|\*).*\n?)*", text, re.M | re.I):
        name = card.split()[1]
        values = {}
        for key in ("wmin", "wmax", "lmin", "lmax"):
            match = re.search(rf"^\+.*\b{key}\s*=\s*{NUMBER}", card, re.M | re.I)
            if not match:
                raise KitError(f"{where}: model {name} has no {key}")
            values[key] = round(float(match[1]) * 1e6, 6)   # um, clear of float noise at the ends
        bins.append((values["wmin"], values["wmax"], values["lmin"], values["lmax"]))
    if not bins:
        raise KitError(f"{where}: no model bins")
    return bins


def _subcircuit(text, device, where):
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{where}: no subcircuit {device}")
    return match[0]


@functools.cache
def _device_range(kit_folder, device):
    binned = kit_folder / BINNED_FETS.format(device=device)
    combined = kit_folder / COMBINED_FETS
    ranges = []
    for bins in (model_bins(_read(binned), binned),
                 model_bins(_subcircuit(_read(combined), device, combined), combined)):
        ranges.append((min(item[0] for item in bins), max(item[1] for item in bins),
                       min(item[2] for item in bins), max(item[3] for item in bins)))
    return (max(item[0] for item in ranges), min(item[1] for item in ranges),
            max(item[2] for item in ranges), min(item[3] for item in ranges))


def device_range(device):
    """(smallest W, largest W, smallest L, largest L) in um of a transistor of the kit.

    Each end is the narrower of the two model sets, so that every size in range finds a bin in both. Their
    largest L differ: 100 um in the pm3 models and 20.2 um in the combined ones.
    """
    return _device_range(folder(), device)


@functools.cache
def _mim_range(kit_folder):
    path = kit_folder / f"libs.tech/magic/{name()}.tcl"
    match = re.search(rf"^proc\s+\S*::{MIM}_defaults\s*\{{\s*\}}\s*\{{(.*?)^\}}", _read(path), re.M | re.S)
    if not match:
        raise KitError(f"{path}: no defaults of the {MIM} generator")
    values = {}
    for key in ("wmin", "wmax", "lmin", "lmax"):
        found = re.search(rf"\b{key}\s+{NUMBER}", match[1])
        if not found:
            raise KitError(f"{path}: the {MIM} generator has no {key}")
        values[key] = float(found[1])
    return values["wmin"], values["wmax"], values["lmin"], values["lmax"]


def mim_range():
    """(smallest W, largest W, smallest L, largest L) in um of one cap_mim_m3_1 that Magic's generator draws."""
    return _mim_range(folder())


def read_grid(text, where):
    """The grid in um of the GDS output style of a Magic technology file: its gridlimit in the units of its
    scalefactor."""
    section = re.search(r"^cifoutput\b(.*?)^end\b", text, re.M | re.S)
    if not section:
        raise KitError(f"{where}: no cifoutput section")
    style = re.search(r"^\s*style\s+gdsii\b(.*?)(?=^\s*style\s|\Z)", section[1], re.M | re.S)
    if not style:
        raise KitError(f"{where}: no cifoutput style gdsii")
    scale = re.search(rf"^\s*scalefactor\s+{NUMBER}(?:\s+(nanometers))?\s*$", style[1], re.M)
    limit = re.search(rf"^\s*gridlimit\s+{NUMBER}\s*$", style[1], re.M)
    if not scale or not limit:
        raise KitError(f"{where}: the gdsii style has no {'scalefactor' if not scale else 'gridlimit'}")
    # without the nanometers keyword Magic counts the CIF units in centimicrons
    unit_um = 1e-3 if scale[2] else 1e-2
    grid = float(limit[1]) * unit_um
    if not 1e-4 <= grid <= 0.1:
        raise KitError(f"{where}: a grid of {grid:g} um is outside 0.0001 to 0.1 um")
    return grid


@functools.cache
def _grid(kit_folder):
    path = kit_folder / f"libs.tech/magic/{name()}.tech"
    return read_grid(_read(path), path)


def grid():
    """The kit's manufacturing grid in um, from Magic's GDS output style."""
    return _grid(folder())


def off_grid(value_um, step_um):
    """The two nearest sizes on the grid when value_um lies off it, else None."""
    steps = value_um / step_um
    if abs(steps - round(steps)) <= 1e-6:
        return None
    low = math.floor(steps) * step_um
    return round(low, 6), round(low + step_um, 6)
