"""Schematics of the cells, and the parameter file of the Magic generators, from the sizing record."""

import dataclasses
import hashlib
import json
import re
from pathlib import Path

from . import sizing as sizing_record

PROJECT = Path(__file__).resolve().parent.parent
PROJECT_RECORD = PROJECT / "sizing" / "cp_integrator.toml"
PROJECT_CELLS = PROJECT / "cells"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

SIDES = ("p", "n")
CAPACITORS = ("i", "s1", "s2")
CAPARRAY_PORTS = [f"{name}_{side}" for side in SIDES
                  for name in ("s1top", "s1bot", "s2top", "s2bot", "itop", "ibot")] + ["vss"]
SWITCH_PORTS = ["a", "b", "ck", "ckb", "vdd", "vss"]
# cmref is the gate of a replica sink, the level at which cmfb balances the output branches
OTA_PORTS = ["inp", "inn", "outp", "outn", "cmfb", "cmref", "vcm", "ibias", "vdd", "vss"]
INVERTER_PORTS = ["a", "y", "vdd", "vss"]
NAND_PORTS = ["a", "b", "y", "vdd", "vss"]
CMFB_PORTS = ["outp", "outn", "cmfb", "bias", "vcm", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "rst",
              "rstb", "vdd", "vss"]
INTEGRATOR_PORTS = ["inp", "inn", "refp", "refn", "d", "outp", "outn", "vcm", "ibias", "rst",
                    "p1", "p1d", "p2", "p2d", "vdd", "vss"]
# the switches of the CMFB and the resets of the virtual grounds are the smallest gate of the record
SMALL_SWITCH = "middle"
DUMMY = "dummy"


def _units(capacitor, name):
    return {"s1": capacitor.cs1_units, "s2": capacitor.cs2_units, "i": capacitor.ci_units}[name]


def _check_array(capacitor):
    units = (capacitor.cs1_units, capacitor.cs2_units, capacitor.ci_units)
    where = f"capacitor units {', '.join(map(str, units))} (cs1, cs2, ci)"
    if capacitor.cs1_units != capacitor.cs2_units:
        raise sizing_record.SizingError(f"{where}: the array draws Cs1 and Cs2 as one row each, so they need equal counts")
    if capacitor.cs1_units < 2:
        raise sizing_record.SizingError(f"{where}: a bottom plate leaves between two units of its own row, "
                                        "so Cs1 needs at least 2 units")
    if capacitor.ci_units % (2 * capacitor.cs1_units):
        raise sizing_record.SizingError(f"{where}: Ci fills whole rows of {capacitor.cs1_units} above and below "
                                        "the split capacitors, so it needs a multiple of 2 cs1")
    if capacitor.dummy_ring != 1:
        raise sizing_record.SizingError(f"capacitor.dummy_ring = {capacitor.dummy_ring}: the array draws one ring "
                                        "of dummies")


def array_rows(capacitor):
    """Group of each core row of one side, top to bottom: Ci above, Cs1, Cs2, Ci below."""
    _check_array(capacitor)
    half = capacitor.ci_units // (2 * capacitor.cs1_units)
    return ["i"] * half + ["s1", "s2"] + ["i"] * half


def capacitor_pattern(capacitor):
    """Grid of the whole array, dummies included: the p half on the left, the n half its mirror image on the
    right, a column of dummies between them and a ring of dummies round both.

    Each row of a half holds one capacitor, so Cs1 and Cs2 are each one row and Ci is split into equal rows
    above and below them. Ci and Cs1 + Cs2 then share their centroid exactly, and Cs1 and Cs2 sit half a pitch
    either side of it.
    """
    columns = capacitor.cs1_units
    rows = array_rows(capacitor)
    width = 2 * columns + 3
    grid = [[DUMMY] * width]
    for name in rows:
        grid.append([DUMMY] + [f"{name}_p"] * columns + [DUMMY] + [f"{name}_n"] * columns + [DUMMY])
    grid.append([DUMMY] * width)
    return grid


def array_exits(capacitor):
    """Where each capacitor leaves the array, as (group, row, column, gap) in the full grid.

    Both plates of a capacitor leave together on the outer edge of its half, the p half to the left and the n
    half to the right, where the switches of that side sit. They leave from the outer unit of the row along the
    row gap named by gap ('above' or 'below'): the top plate on a metal4 track and the bottom plate on a wider
    metal2 track right under it, so that the track of a middle terminal sees its own capacitor's bottom plate
    and not the substrate. The two middle terminals share the gap between their rows, each on the side of its
    own row, so that S6 can join them where they leave; being one node in phase 2, they cost nothing side by
    side. Their bottom plates do, so a metal2 line of vss runs between them, under a metal3 strip of vss that
    each gap between two capacitors of a side carries. Ci takes the gap under its lower half, towards the OTA.
    """
    rows = array_rows(capacitor)
    columns = capacitor.cs1_units
    upper, lower, last = rows.index("s1") + 1, rows.index("s2") + 1, len(rows)
    exits = []
    for side, column in (("p", 1), ("n", 2 * columns + 1)):
        exits += [(f"s1_{side}", upper, column, "below"), (f"s2_{side}", lower, column, "above"),
                  (f"i_{side}", last, column, "below")]
    return exits


def array_joins(capacitor):
    """How the halves of Ci above and below the split capacitors meet, as (net, layer, column, rows).

    Both joins run along the middle column of dummies, each side on its own half of it: the top plates on a
    metal4 strap over it, and the bottom plates on metal2 under it, where the dummies' metal3 lies between
    the output and every other net. The output then faces no bottom plate of Cs2, which sits on the virtual
    ground in phase 2 (doc/cell_limits.rst, Couplings outside the middle node).
    """
    rows = array_rows(capacitor)
    ci_rows = [index + 1 for index, name in enumerate(rows) if name == "i"]
    middle = capacitor.cs1_units + 1
    joins = []
    for side in SIDES:
        joins += [(f"itop_{side}", "m4", middle, *ci_rows), (f"ibot_{side}", "m2", middle, *ci_rows)]
    return joins


def _source(record):
    return Path(*record.path.parts[-2:]).as_posix()


def digest(record):
    """The first 12 hex digits of the sha256 of the record's values, its path and comments left out."""
    values = {field.name: getattr(record, field.name) for field in dataclasses.fields(record) if field.name != "path"}
    text = json.dumps(values, sort_keys=True, default=lambda item: dataclasses.asdict(item))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def _stamp(record):
    return f"Generated by figpump.netlist from {_source(record)}, parameters {digest(record)}; do not edit, run make netlist."


def _header(record):
    return f"* {_stamp(record)}"


def switch_cell(name):
    return f"cp_switch_{name}"


def switch_spice(record, name):
    """Transmission gate of one position class: a is the terminal on the capacitor side (the middle node for
    the middle and join classes), ck closes the nfet and ckb the pfet."""
    switch, cell = record.switches[name], switch_cell(name)
    positions = ", ".join(sizing_record.SWITCH_CLASSES[name])
    return "\n".join([
        _header(record),
        f"* {positions} of each side",
        f".subckt {cell} {' '.join(SWITCH_PORTS)}",
        f"xn a ck b vss {NFET} w={switch.nmos_w_um:g} l={switch.nmos_l_um:g}",
        f"xp a ckb b vdd {PFET} w={switch.pmos_w_um:g} l={switch.pmos_l_um:g}",
        f".ends {cell}",
        "",
    ])


def ota_connections():
    """Drain, gate and source of every instance set of cp_ota, as (group, label, drain, gate, source).

    A rise at inp draws more current from foldn, so outn falls and outp rises: outp - outn = A (inp - inn).
    NMOS bodies are on vss and PMOS bodies on vdd.
    """
    return [
        ("n_reference", "", "ibias", "ibias", "vss"),
        ("p_reference_feed", "", "pbias", "ibias", "vss"),
        ("p_reference", "", "pbias", "pbias", "vdd"),
        ("tail", "", "tail", "ibias", "vss"),
        ("input", "p", "foldn", "inp", "tail"),
        ("input", "n", "foldp", "inn", "tail"),
        ("source", "p", "foldp", "pbias", "vdd"),
        ("p_cascode", "p", "outp", "vbp2", "foldp"),
        ("n_cascode", "p", "outp", "vbn2", "sinkp"),
        ("sink", "p", "sinkp", "cmfb", "vss"),
        ("source", "n", "foldn", "pbias", "vdd"),
        ("p_cascode", "n", "outn", "vbp2", "foldn"),
        ("n_cascode", "n", "outn", "vbn2", "sinkn"),
        ("sink", "n", "sinkn", "cmfb", "vss"),
        ("n_cascode_feed", "", "vbn2", "pbias", "vdd"),
        ("n_cascode_bias", "", "vbn2", "vbn2", "vss"),
        ("p_cascode_feed", "", "vbp2", "ibias", "vss"),
        ("p_cascode_bias", "", "vbp2", "vbp2", "vdd"),
        ("replica_tail", "", "replica_tail", "ibias", "vss"),
        ("replica_input", "", "replica_fold", "vcm", "replica_tail"),
        ("replica_source", "", "replica_fold", "pbias", "vdd"),
        ("replica_p_cascode", "", "cmref", "vbp2", "replica_fold"),
        ("replica_n_cascode", "", "cmref", "vbn2", "replica_sink"),
        ("replica_sink", "", "replica_sink", "cmref", "vss"),
    ]


def ota_instance(group, label, index):
    """Instance name of one device of cp_ota, as the operating-point table and the tests name it."""
    return f"x{group}{'_' + label if label else ''}_{index}"


def ota_device(group):
    """Kit model and body net of a group of cp_ota."""
    kind, _ = sizing_record.OTA_GROUPS[group]
    return (NFET, "vss") if kind == "nfet" else (PFET, "vdd")


def ota_spice(record):
    """The fully differential folded cascode: every group of the record as repeated kit instances."""
    lines = [_header(record),
             "* fully differential folded cascode; outp - outn = A (inp - inn); ibias sinks 1 uA; cmfb balances at cmref",
             f".subckt cp_ota {' '.join(OTA_PORTS)}"]
    for group, label, drain, gate, source in ota_connections():
        model, body = ota_device(group)
        size = record.ota[group]
        for index in range(size.count):
            lines.append(f"{ota_instance(group, label, index)} {drain} {gate} {source} {body} {model} "
                         f"w={size.w_um:g} l={size.l_um:g}")
    lines += [".ends cp_ota", ""]
    return "\n".join(lines)


def inverter_spice(record):
    gate = record.logic["inverter"]
    return "\n".join([
        _header(record),
        f".subckt cp_inverter {' '.join(INVERTER_PORTS)}",
        f"xn y a vss vss {NFET} w={gate.nmos_w_um:g} l={gate.nmos_l_um:g}",
        f"xp y a vdd vdd {PFET} w={gate.pmos_w_um:g} l={gate.pmos_l_um:g}",
        ".ends cp_inverter",
        "",
    ])


def nand_spice(record):
    gate = record.logic["nand"]
    nmos, pmos = f"w={gate.nmos_w_um:g} l={gate.nmos_l_um:g}", f"w={gate.pmos_w_um:g} l={gate.pmos_l_um:g}"
    return "\n".join([
        _header(record),
        f".subckt cp_nand {' '.join(NAND_PORTS)}",
        f"xna y a stack vss {NFET} {nmos}",
        f"xnb stack b vss vss {NFET} {nmos}",
        f"xpa y a vdd vdd {PFET} {pmos}",
        f"xpb y b vdd vdd {PFET} {pmos}",
        ".ends cp_nand",
        "",
    ])


def cmfb_spice(record):
    """Switched-capacitor common-mode feedback: held capacitors from each output to cmfb, and refresh capacitors
    charged to vcm - bias in phase 1 and laid across the held ones in phase 2. rst ties cmfb to bias.

    Every top plate is on cmfb's side, so the bottom plates' substrate capacitance loads the outputs and vcm
    and not the sinks' gates.
    """
    cmfb, small = record.cmfb, switch_cell(SMALL_SWITCH)
    size = f"w={cmfb.unit_w_um:g} l={cmfb.unit_l_um:g}"
    lines = [_header(record),
             "* held capacitors hold outp/outn - cmfb; refresh capacitors carry vcm - bias into them in phase 2",
             f".subckt cp_cmfb {' '.join(CMFB_PORTS)}"]
    for side in SIDES:
        lines += [f"xheld{side}_{index} cmfb out{side} {MIM} {size}" for index in range(cmfb.held_units)]
        lines += [f"xrefresh{side}_{index} rtop_{side} rbot_{side} {MIM} {size}" for index in range(cmfb.refresh_units)]
        # The output and vcm sides open first, so the refresh unit's far plate floats when the cmfb and bias
        # sides open on the delayed clocks, and their channel charge goes to cmfb and bias rather than onto
        # the unit. The dummy, clocked in antiphase, takes back what lands on cmfb.
        lines += [f"xs_bias_{side} rtop_{side} bias p1d p1db vdd vss {small}",
                  f"xs_vcm_{side} rbot_{side} vcm p1 p1b vdd vss {small}",
                  f"xs_cmfb_{side} rtop_{side} cmfb p2d p2db vdd vss {small}",
                  f"xs_out_{side} rbot_{side} out{side} p2 p2b vdd vss {small}",
                  f"xd_cmfb_{side} cmfb cmfb p2db p2d vdd vss {small}"]
    # Reset by an nfet alone, since no pfet conducts at cmfb's level near an nfet's vgs. The dummy, half the
    # reset device with drain and source on cmfb, takes back the channel and overlap charge that the reset
    # device leaves on cmfb when rst falls, which moved the output common mode by 2.4 mV at tt and 4.1 mV at
    # ff_hot with a transmission gate in its place.
    nmos = record.switches[SMALL_SWITCH]
    lines += [f"xreset cmfb rst bias vss {NFET} w={2 * nmos.nmos_w_um:g} l={nmos.nmos_l_um:g}",
              f"xreset_dummy cmfb rstb cmfb vss {NFET} w={nmos.nmos_w_um:g} l={nmos.nmos_l_um:g}",
              ".ends cp_cmfb", ""]
    return "\n".join(lines)


def integrator_spice(record):
    """The CP integrator: per side the seven switches of Fig. 1 of the CP paper, with S5 doubled to choose the
    reference by d, the array, cp_ota, cp_cmfb, the reset switches and the clock logic.

    d high gives refp to the p side and refn to the n side, so the DAC subtracts a positive output; with inp -
    inn = +vfs and d low, outp - outn steps by 2 k vfs. S1 to S7 have terminal a on the capacitor side.
    """
    reference, small = switch_cell("reference"), switch_cell(SMALL_SWITCH)
    lines = [_header(record),
             "* fully differential CP integrator; with inp - inn = vfs and d low, outp - outn steps by 2 k vfs",
             f".subckt cp_integrator {' '.join(INTEGRATOR_PORTS)}",
             "* CLOCK LOGIC"]
    for signal in ("p1", "p1d", "p2", "p2d", "rst", "d"):
        lines.append(f"xinv_{signal} {signal} {signal}b vdd vss cp_inverter")
    lines += ["xnand_up p2d d s5_upb vdd vss cp_nand",
              "xinv_up s5_upb s5_up vdd vss cp_inverter",
              "xnand_down p2d db s5_downb vdd vss cp_nand",
              "xinv_down s5_downb s5_down vdd vss cp_inverter",
              "* ARRAY",
              "xarray " + " ".join(f"s1top_{side} s1bot_{side} s2top_{side} s2bot_{side} vg_{side} out{side}"
                                   for side in SIDES) + " vss cp_caparray"]
    for side, other in (("p", "n"), ("n", "p")):
        same, opposite = f"ref{side}", f"ref{other}"
        lines += [f"* {'P' if side == 'p' else 'N'} SIDE",
                  f"xs1_{side} s1bot_{side} in{side} p1d p1db vdd vss {switch_cell('sample')}",
                  f"xs2_{side} s2top_{side} in{side} p1d p1db vdd vss {switch_cell('middle')}",
                  f"xs3_{side} s1top_{side} vcm p1 p1b vdd vss {switch_cell('middle')}",
                  f"xs4_{side} s2bot_{side} vcm p1 p1b vdd vss {switch_cell('sample')}",
                  f"xs5_{same}_{side} s1bot_{side} {same} s5_up s5_upb vdd vss {reference}",
                  f"xs5_{opposite}_{side} s1bot_{side} {opposite} s5_down s5_downb vdd vss {reference}",
                  f"xs6_{side} s1top_{side} s2top_{side} p2 p2b vdd vss {switch_cell('join')}",
                  f"xs7_{side} s2bot_{side} vg_{side} p2 p2b vdd vss {switch_cell('summing')}",
                  f"xreset_ci_{side} vg_{side} out{side} rst rstb vdd vss {small}",
                  f"xreset_vg_{side} vg_{side} vcm rst rstb vdd vss {small}"]
    lines += ["* OTA AND COMMON-MODE FEEDBACK",
              "* Ci of the p side runs from outp to vg_p, which returns to the inverting input inn",
              "xota vg_n vg_p outp outn cmfb cmref vcm ibias vdd vss cp_ota",
              "xcmfb outp outn cmfb cmref vcm p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss cp_cmfb",
              ".ends cp_integrator", ""]
    return "\n".join(lines)


def caparray_spice(record):
    capacitor = record.capacitor
    size = f"w={capacitor.unit_w_um:g} l={capacitor.unit_l_um:g}"
    lines = [_header(record), f".subckt cp_caparray {' '.join(CAPARRAY_PORTS)}"]
    for side in SIDES:
        for name in CAPACITORS:
            top, bottom = (f"itop_{side}", f"ibot_{side}") if name == "i" else (f"{name}top_{side}", f"{name}bot_{side}")
            for index in range(_units(capacitor, name)):
                lines.append(f"xc{name}{side}_{index} {top} {bottom} {MIM} {size}")
    for index in range(dummy_count(capacitor)):
        lines.append(f"xdummy_{index} vss vss {MIM} {size}")
    lines += [".ends cp_caparray", ""]
    return "\n".join(lines)


def dummy_count(capacitor):
    return sum(row.count(DUMMY) for row in capacitor_pattern(capacitor))


def layout_parameters(record):
    capacitor = record.capacitor
    pattern = " ".join("{" + " ".join(row) + "}" for row in capacitor_pattern(capacitor))
    exits = " ".join("{" + " ".join(str(item) for item in place) + "}" for place in array_exits(capacitor))
    joins = " ".join("{" + " ".join(str(item) for item in place) + "}" for place in array_joins(capacitor))
    values = {"unit_w": capacitor.unit_w_um, "unit_l": capacitor.unit_l_um, "dummy_ring": capacitor.dummy_ring}
    for name, switch in record.switches.items():
        values |= {f"{name}.nmos_w": switch.nmos_w_um, f"{name}.nmos_l": switch.nmos_l_um,
                   f"{name}.pmos_w": switch.pmos_w_um, f"{name}.pmos_l": switch.pmos_l_um}
    lines = [f"# {_stamp(record)}"]
    lines += [f"set sizing({key}) {value:g}" for key, value in values.items()]
    lines.append(f"set sizing(pattern) {{{pattern}}}")
    lines.append(f"set sizing(exits) {{{exits}}}")
    lines.append(f"set sizing(joins) {{{joins}}}")
    return "\n".join(lines) + "\n"


def cell_texts(record):
    """Every schematic of the record, by file name."""
    texts = {f"{switch_cell(name)}.spice": switch_spice(record, name) for name in record.switches}
    for cell, emit in (("cp_caparray", caparray_spice), ("cp_ota", ota_spice), ("cp_inverter", inverter_spice),
                       ("cp_nand", nand_spice), ("cp_cmfb", cmfb_spice), ("cp_integrator", integrator_spice)):
        texts[f"{cell}.spice"] = emit(record)
    return texts


STAMP = re.compile(r"^[*#] Generated by figpump\.netlist from (\S+), parameters ([0-9a-f]{12});")


def parameter_file(cells_folder, parameters_path=None):
    """The parameter file of a cells folder: build/sizing.tcl for the project's cells/, and sizing.tcl inside
    any other folder, so that one record's cells and parameters stay together."""
    if parameters_path is not None:
        return Path(parameters_path)
    cells = Path(cells_folder)
    return Path("build/sizing.tcl") if cells.resolve() == PROJECT_CELLS else cells / "sizing.tcl"


def _command(record_path, cells_folder, parameters):
    return f".venv/bin/figpump netlist {record_path} --cells {cells_folder} --parameters {parameters}"


def check(record_path, cells_folder="cells", parameters_path=None):
    """Every schematic of the cells folder and the generators' parameters were written from the record as it is
    now, so that a layout drawn from the parameters is of the schematics that LVS compares it with."""
    record = sizing_record.load(record_path)
    wanted, parameters = digest(record), parameter_file(cells_folder, parameters_path)
    fix = _command(record_path, cells_folder, parameters)
    for path in [Path(cells_folder, name) for name in cell_texts(record)] + [Path(parameters)]:
        try:
            first = path.read_text().split("\n", 1)[0]
        except FileNotFoundError:
            raise sizing_record.SizingError(f"{path}: missing; write it with {fix}") from None
        except (OSError, UnicodeDecodeError) as error:
            raise sizing_record.SizingError(f"{path}: cannot be read ({error}); write it with {fix}") from None
        match = STAMP.match(first)
        if not match:
            raise sizing_record.SizingError(f"{path}: not written by figpump netlist (no parameters line); write it "
                                            f"with {fix}")
        if match[2] != wanted:
            raise sizing_record.SizingError(
                f"{path} holds the parameters {match[2]} of {match[1]}, not {wanted} of {record_path}; write the "
                f"cells and parameters of one record with {fix}")
    return record


def write(record_path, cells_folder="cells", parameters_path=None):
    record = sizing_record.load(record_path)
    try:
        capacitor_pattern(record.capacitor)
    except sizing_record.SizingError as error:
        raise sizing_record.SizingError(f"{record.path}: {error}") from None
    cells = Path(cells_folder)
    if cells.resolve() == PROJECT_CELLS and record.path.resolve() != PROJECT_RECORD:
        raise sizing_record.SizingError(f"{record.path}: would overwrite the committed cells/ with another record's "
                                        "schematics; give --cells FOLDER")
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in cell_texts(record).items():
        (cells / name).write_text(text)
    parameters = parameter_file(cells, parameters_path)
    parameters.parent.mkdir(parents=True, exist_ok=True)
    parameters.write_text(layout_parameters(record))
    return record
