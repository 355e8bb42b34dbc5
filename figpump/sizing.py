"""Reading and checking the sizing record."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import kit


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


# Position classes of the switches of one side, named as in Fig. 1 of the CP paper.
SWITCH_CLASSES = {
    "sample": ("S1", "S4"),   # phase-1 sampling on the bottom plates
    "middle": ("S2", "S3"),   # phase-1 switches with one terminal on the middle node
    "join": ("S6",),          # joins the two top plates in phase 2
    "reference": ("S5",),     # the reference to the bottom of Cs1 in phase 2
    "summing": ("S7",),       # the bottom of Cs2 to the virtual ground in phase 2
}


@dataclass(frozen=True)
class DeviceGroup:
    w_um: float
    l_um: float
    count: int       # repeated instances, on each side where the group has one


# Device groups of cp_ota, the fully differential folded cascode (doc/ota_design.rst): the kit device of each,
# and whether it has one set of instances on each side.
OTA_GROUPS = {
    "input": ("nfet", True),               # input pair, gates on inp and inn
    "tail": ("nfet", False),               # tail of the pair, mirrored from ibias
    "source": ("pfet", True),              # folding current sources, gates on pbias
    "p_cascode": ("pfet", True),           # PMOS cascodes, folding node to output
    "n_cascode": ("nfet", True),           # NMOS cascodes, output to sink
    "sink": ("nfet", True),                # current sinks, gates on the common-mode control input cmfb
    "n_reference": ("nfet", False),        # diode that sinks ibias; its gate is the NMOS mirror bias
    "p_reference": ("pfet", False),        # PMOS diode that sets pbias
    "p_reference_feed": ("nfet", False),   # mirror that draws the current of the PMOS diode
    "n_cascode_bias": ("nfet", False),     # narrow long diode that sets the NMOS cascode gate
    "n_cascode_feed": ("pfet", False),     # mirror that feeds it from pbias
    "p_cascode_bias": ("pfet", False),     # narrow long diode that sets the PMOS cascode gate
    "p_cascode_feed": ("nfet", False),     # mirror that draws its current from the ibias gate
    "replica_tail": ("nfet", False),       # a third of one side of the output branch, as a replica whose sink
    "replica_input": ("nfet", False),      # is a diode: its gate cmref is the sinks' gate at which the output
    "replica_source": ("pfet", False),     # branches balance, the bias of the CMFB
    "replica_p_cascode": ("pfet", False),
    "replica_n_cascode": ("nfet", False),
    "replica_sink": ("nfet", False),
}


# Logic gates of cp_integrator on g5v0d10v5 devices, sized as a transistor pair like a switch.
LOGIC_CELLS = {
    "inverter": "complements of the clocks, of rst and of d",
    "nand": "p2d and d, or p2d and the complement of d, for the two S5 of a side",
}


@dataclass(frozen=True)
class Cmfb:
    unit_w_um: float     # MiM unit of the common-mode feedback
    unit_l_um: float
    held_units: int      # from each output to cmfb, always connected
    refresh_units: int   # between vcm and the bias in phase 1, across the held ones in phase 2


@dataclass(frozen=True)
class Sizing:
    path: Path
    capacitor: Capacitors
    switches: dict   # class name to Switch, in the order of SWITCH_CLASSES
    ota: dict        # group name to DeviceGroup, in the order of OTA_GROUPS
    logic: dict      # gate name to Switch, in the order of LOGIC_CELLS
    cmfb: Cmfb


DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

# Every count is capped by the core area of the locked limits (core_area row): the plates of one capacitor, or
# the gates of one OTA group, on both sides where it has one on each, must not alone cover more than it.
CORE_AREA_UM2 = 30000


def _known_keys(data, path):
    tables = {"capacitor": Capacitors, "switch": None, "ota": None, "logic": None, "cmfb": Cmfb}
    for name, value in data.items():
        if name not in tables:
            if isinstance(value, dict):
                raise SizingError(f"{path}: table [{name}] is not part of the sizing record")
            raise SizingError(f"{path}: {name} is not a key of the sizing record")
        if not isinstance(value, dict):
            continue
        if name in ("switch", "ota", "logic"):
            known, kind, what, listed = {
                "switch": (SWITCH_CLASSES, Switch, "switch class", "classes"),
                "ota": (OTA_GROUPS, DeviceGroup, "device group of the OTA", "groups"),
                "logic": (LOGIC_CELLS, Switch, "logic gate", "gates"),
            }[name]
            for key, table in value.items():
                if key not in known:
                    problem = (f"table [{name}.{key}] is not a {what}" if isinstance(table, dict)
                               else f"{name}.{key} is not a key of the sizing record")
                    raise SizingError(f"{path}: {problem} ({listed}: {', '.join(known)})")
                if isinstance(table, dict):
                    _known_fields(table, path, f"{name}.{key}", kind)
            continue
        _known_fields(value, path, name, tables[name])


def _known_fields(table, path, section, kind):
    keys = {field.name for field in fields(kind)}
    for key in table:
        if key not in keys:
            raise SizingError(f"{path}: {section}.{key} is not a key of the sizing record")


def _table(data, path, name, section=None):
    section = section or name
    if name not in data:
        raise SizingError(f"{path}: table [{section}] is missing")
    table = data[name]
    if not isinstance(table, dict):
        raise SizingError(f"{path}: {section} = {table!r} is not a table")
    return table


def _number(table, path, section, key, low, high, reason):
    where = f"{path}: {section}.{key}"
    if key not in table:
        raise SizingError(f"{where} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value):
        raise SizingError(f"{where} = {value!r} is not a finite number")
    if not low <= value <= high:
        raise SizingError(f"{where} = {value:g} must be between {low:g} and {high:g} ({reason})")
    return float(value)


def _count(table, path, section, key, low, high, reason):
    where = f"{path}: {section}.{key}"
    if key not in table:
        raise SizingError(f"{where} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where} = {value!r} is not a whole number")
    if not low <= value <= high:
        raise SizingError(f"{where} = {value} must be between {low} and {high} ({reason})")
    return value


def _on_grid(value, path, section, key):
    """A drawn size lies on the kit's manufacturing grid, or Magic rounds it and LVS compares it only to 1 %."""
    step = kit.grid()
    nearest = kit.off_grid(value, step)
    if nearest:
        raise SizingError(f"{path}: {section}.{key} = {value:g} um is off the kit's grid of {step:g} um "
                          f"(nearest {nearest[0]:g} or {nearest[1]:g} um)")
    return value


def _mim(table, path, section, key):
    low, high = kit.mim_range()[:2] if key.startswith("unit_w") else kit.mim_range()[2:]
    value = _number(table, path, section, key, low, high, f"sides that the kit's generator of {kit.MIM} draws")
    return _on_grid(value, path, section, key)


def _size(table, path, section, key, kind):
    device = DEVICES[kind]
    low_w, high_w, low_l, high_l = kit.device_range(device)
    low, high = (low_w, high_w) if key.endswith("w_um") else (low_l, high_l)
    value = _number(table, path, section, key, low, high, f"the model bins of {device}")
    return _on_grid(value, path, section, key)


def _area_count(table, path, section, key, area, sides, what):
    """A count of devices of the given area each, capped by the core area."""
    high = math.floor(CORE_AREA_UM2 / (sides * area))
    whose = "both sides' " if sides == 2 else ""
    reason = f"{whose}{what} within the core area of {CORE_AREA_UM2} um2"
    return _count(table, path, section, key, 1, high, reason)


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
    width, length = _mim(table, path, "capacitor", "unit_w_um"), _mim(table, path, "capacitor", "unit_l_um")
    units = {key: _area_count(table, path, "capacitor", key, width * length, 2, f"units of {width:g} x {length:g} um")
             for key in ("cs1_units", "cs2_units", "ci_units")}
    dummy_ring = _count(table, path, "capacitor", "dummy_ring", 0, 1, "the array generator draws one ring of dummies")
    capacitor = Capacitors(width, length, **units, dummy_ring=dummy_ring)

    switches = _tables(data, path, "switch", SWITCH_CLASSES, _pair)
    groups = _tables(data, path, "ota", OTA_GROUPS, _group)
    logic = _tables(data, path, "logic", LOGIC_CELLS, _pair)
    table = _table(data, path, "cmfb")
    width, length = _mim(table, path, "cmfb", "unit_w_um"), _mim(table, path, "cmfb", "unit_l_um")
    units = {key: _area_count(table, path, "cmfb", key, width * length, 2, f"units of {width:g} x {length:g} um")
             for key in ("held_units", "refresh_units")}
    cmfb = Cmfb(width, length, **units)
    return Sizing(path, capacitor, switches, groups, logic, cmfb)


def _tables(data, path, name, known, read):
    """One table for each name of known under [name], each read by read(table, path, section)."""
    tables = _table(data, path, name)
    return {key: read(_table(tables, path, key, f"{name}.{key}"), path, f"{name}.{key}") for key in known}


def _pair(table, path, section):
    return Switch(
        nmos_w_um=_size(table, path, section, "nmos_w_um", "nfet"),
        nmos_l_um=_size(table, path, section, "nmos_l_um", "nfet"),
        pmos_w_um=_size(table, path, section, "pmos_w_um", "pfet"),
        pmos_l_um=_size(table, path, section, "pmos_l_um", "pfet"),
    )


def _group(table, path, section):
    kind, both_sides = OTA_GROUPS[section.split(".", 1)[1]]
    width, length = _size(table, path, section, "w_um", kind), _size(table, path, section, "l_um", kind)
    count = _area_count(table, path, section, "count", width * length, 2 if both_sides else 1,
                        f"gates of {width:g} x {length:g} um")
    return DeviceGroup(width, length, count)
