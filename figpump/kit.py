"""Files and nominal figures of the process kit under PDK_ROOT."""

import os
import re
from pathlib import Path

MIM_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_nom.spice"


class KitError(RuntimeError):
    pass


def name():
    return os.environ.get("PDK") or "sky130A"


def folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must be the folder that holds {name()}")
    path = Path(root, name())
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {name()}; it must be the folder that holds {name()}")
    return path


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
