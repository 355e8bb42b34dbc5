"""The figures of the locked specification that the equation model needs."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

CELSIUS = 273.15
VOLTS = {"uV": 1e-6, "mV": 1e-3, "V": 1.0}
HERTZ = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}
BAND = re.compile(r"\b0 to ([0-9.]+) ?(Hz|kHz|MHz) at fs ([0-9.]+) ?(Hz|kHz|MHz)\b")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Specification:
    path: Path
    noise_max: float   # differential in-band rms, V
    band: float        # Hz
    fs: float          # Hz
    temp: float        # noise row, K
    cload: float       # F
    vfs: float         # differential peak, V
    settle_max: float  # fraction of the step
    k_min: float = None        # coefficient row
    k_max: float = None
    supply_max: float = None   # supply-current row, A

    @property
    def osr(self):
        return self.fs / (2 * self.band)


def _row(rows, path, figure, name=None):
    """The one row of a figure; where a figure has several rows (the coefficient's Monte Carlo ones), the
    row of that name."""
    found = [row for row in rows if isinstance(row, dict) and row.get("figure") == figure
             and (name is None or row.get("name") == name)]
    if len(found) != 1:
        named = f" named {name}" if name else ""
        raise SpecError(f"{path}: {'no' if not found else 'more than one'} [[spec]] row of {figure}{named}")
    return found[0]


def _name(row, key, where):
    return f"{row.get('name', row.get('figure'))}.{key if where is None else where + '.' + key}"


def _number(row, path, key, where=None):
    table = row if where is None else row.get(where, {})
    name = _name(row, key, where)
    if not isinstance(table, dict) or key not in table:
        raise SpecError(f"{path}: {name} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {name} = {value!r} is not a number")
    return float(value)


def _positive(row, path, key, where=None):
    value = _number(row, path, key, where)
    if value <= 0:
        raise SpecError(f"{path}: {_name(row, key, where)} = {value:g} must be above 0")
    return value


def _unit(row, path, units):
    unit = row.get("unit")
    if unit is None:
        raise SpecError(f"{path}: {row.get('name')} has no unit")
    if unit not in units:
        raise SpecError(f"{path}: {row.get('name')} has unit {unit!r}, not one of {', '.join(units)}")
    return units[unit]


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    kit.check_limits(data.get("kit"), path)
    rows = data.get("spec")
    if not isinstance(rows, list):
        raise SpecError(f"{path}: no [[spec]] rows")

    noise = _row(rows, path, "noise.vn_uvrms")
    noise_max = _positive(noise, path, "max") * _unit(noise, path, VOLTS)
    match = BAND.search(str(noise.get("about", "")))
    if not match:
        raise SpecError(f"{path}: {noise.get('name')}.about gives no band '0 to F unit at fs F unit'")
    band = float(match[1]) * HERTZ[match[2]]
    fs = float(match[3]) * HERTZ[match[4]]
    if band <= 0 or fs <= 2 * band:
        raise SpecError(f"{path}: {noise.get('name')}.about has a band of {band:g} Hz at fs {fs:g} Hz")
    temp = _number(noise, path, "temp", "at") + CELSIUS
    if temp <= 0:
        raise SpecError(f"{path}: {noise.get('name')}.at.temp is below absolute zero")

    settling = _row(rows, path, "settle.error_pct")
    settle_max = _positive(settling, path, "max") * _unit(settling, path, {"%": 1e-2})

    coefficient = _row(rows, path, "coef.k", "coefficient")
    k_min, k_max = _positive(coefficient, path, "min"), _positive(coefficient, path, "max")
    if k_min >= k_max:
        raise SpecError(f"{path}: {coefficient.get('name')} has min {k_min:g} not below max {k_max:g}")
    supply = _row(rows, path, "settle.idd_ua")
    supply_max = _positive(supply, path, "max") * _unit(supply, path, {"uA": 1e-6, "mA": 1e-3})
    return Specification(
        path=path,
        noise_max=noise_max,
        band=band,
        fs=fs,
        temp=temp,
        cload=_positive(settling, path, "cload", "at"),
        vfs=_positive(settling, path, "vfs", "at"),
        settle_max=settle_max,
        k_min=k_min,
        k_max=k_max,
        supply_max=supply_max,
    )
