"""Reading and checking the sizing record."""

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitors:
    unit_w_um: float
    unit_l_um: float
    cs1_units: int
    cs2_units: int
    ci_units: int
    dummy_ring: int


@dataclass(frozen=True)
class Switch:
    nmos_w_um: float
    nmos_l_um: float
    pmos_w_um: float
    pmos_l_um: float


@dataclass(frozen=True)
class Sizing:
    path: Path
    capacitor: Capacitors
    switch: Switch


# SMALLEST SIZES THE KIT DRAWS
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0
G5V_MIN_W_UM = 0.42
G5V_MIN_L_UM = 0.5


def _known_keys(data, path):
    tables = {"capacitor": Capacitors, "switch": Switch}
    for name, value in data.items():
        if name not in tables:
            if isinstance(value, dict):
                raise SizingError(f"{path}: table [{name}] is not part of the sizing record")
            raise SizingError(f"{path}: {name} is not a key of the sizing record")
        if not isinstance(value, dict):
            continue
        keys = {field.name for field in fields(tables[name])}
        for key in value:
            if key not in keys:
                raise SizingError(f"{path}: {name}.{key} is not a key of the sizing record")


def _table(data, path, name):
    if name not in data:
        raise SizingError(f"{path}: table [{name}] is missing")
    table = data[name]
    if not isinstance(table, dict):
        raise SizingError(f"{path}: {name} = {table!r} is not a table")
    return table


def _number(table, path, section, key, low, high=None):
    where = f"{path}: {section}.{key}"
    if key not in table:
        raise SizingError(f"{where} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} = {value!r} is not a number")
    if value < low or (high is not None and value > high):
        bounds = f"at least {low:g}" if high is None else f"between {low:g} and {high:g}"
        raise SizingError(f"{where} = {value:g} must be {bounds}")
    return float(value)


def _count(table, path, section, key, low=1):
    where = f"{path}: {section}.{key}"
    if key not in table:
        raise SizingError(f"{where} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where} = {value!r} is not a whole number")
    if value < low:
        raise SizingError(f"{where} = {value} must be at least {low}")
    return value


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing record") from None
    except IsADirectoryError:
        raise SizingError(f"{path}: is a folder, not a sizing record") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not TOML ({error})") from None

    _known_keys(data, path)

    table = _table(data, path, "capacitor")
    capacitor = Capacitors(
        unit_w_um=_number(table, path, "capacitor", "unit_w_um", MIM_MIN_UM, MIM_MAX_UM),
        unit_l_um=_number(table, path, "capacitor", "unit_l_um", MIM_MIN_UM, MIM_MAX_UM),
        cs1_units=_count(table, path, "capacitor", "cs1_units"),
        cs2_units=_count(table, path, "capacitor", "cs2_units"),
        ci_units=_count(table, path, "capacitor", "ci_units"),
        dummy_ring=_count(table, path, "capacitor", "dummy_ring", low=0),
    )

    table = _table(data, path, "switch")
    switch = Switch(
        nmos_w_um=_number(table, path, "switch", "nmos_w_um", G5V_MIN_W_UM),
        nmos_l_um=_number(table, path, "switch", "nmos_l_um", G5V_MIN_L_UM),
        pmos_w_um=_number(table, path, "switch", "pmos_w_um", G5V_MIN_W_UM),
        pmos_l_um=_number(table, path, "switch", "pmos_l_um", G5V_MIN_L_UM),
    )
    return Sizing(path, capacitor, switch)
