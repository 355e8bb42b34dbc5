"""The `figpump model` command: the paper's tables and the design figures of the equation model."""

import argparse
import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import equations as eq
from . import kit, netlist, ota, sizing, spec, spice, trace

FEMTO = 1e-15
ROOT = Path(__file__).resolve().parent.parent
SWITCH_BENCH = ROOT / "benches" / "switches.sp"
# the phase-2 series path, whose three positions the noise model takes as three equal resistances
PHASE2_PATH = ("s5", "s6", "s7")

# DESIGN POINT
# Loads are per side. The plate figure is metal3 to substrate from the kit's extraction rules on a 6.5 um
# unit. Cs1, Ci and the CMFB capacitors come from the sizing record unless given, Ron from the record's
# switches and the input pair's gate from the OTA's operating point. The bias is the OTA's bias branches and
# replica (3 uA) and its reference current (1 uA).
DEFAULTS = {
    "cout": 10.0, "cwire": 20.0, "plate": 3.0, "ca": 0.0, "cb": 0.0, "slew_ratio": 0.13, "target": 0.02,
    "bias": 4.0,
}
# inputs whose default the sizing record gives, and what it is
FROM_RECORD = {
    "cs1": "the record's capacitor units",
    "ci": "the record's capacitor units",
    "cgate": "one side's cgg times the count of the record's cp_ota input pair at the ota bench's operating "
             "point at tt",
    "ccmfb": "the held and refresh units of the record's CMFB at the kit's nominal MiM",
    "ron": "a third of S5 + S6 + S7 of the record's switches at tt",
}

# RANGES OF THE INPUTS
# 60 pF is the MiM of the whole 0.03 mm2 core area at 2 fF/um2, so no capacitance of the design exceeds it.
# Below 1 fF a capacitor is smaller than the wiring of its own plates. Ron spans 10 ohm, below any contact
# and via stack, to 1 Mohm, over thirty times the weakest switch of the record; the settled-switch check binds
# first above 28 fF. I/gm of one device of the pair lies between n kT/q in weak inversion (0.03 V) and
# (Vgs - Vt)/2 in strong inversion, under 1 V on this supply. The settling target runs from a thousandth of
# the settling row to a hundred times it.
CAPACITANCE_MAX = 60000.0

# name, unit, lowest value, highest value, help
INPUTS = (
    ("cs1", "fF", 1.0, CAPACITANCE_MAX, "Cs1 = Cs2 of the CP integrator"),
    ("ci", "fF", 1.0, CAPACITANCE_MAX, "Ci of the CP integrator"),
    ("cgate", "fF", 0.0, CAPACITANCE_MAX, "input pair gate"),
    ("ccmfb", "fF", 0.0, CAPACITANCE_MAX, "CMFB capacitors on an output in phase 2"),
    ("cout", "fF", 0.0, CAPACITANCE_MAX, "OTA output node"),
    ("cwire", "fF", 0.0, CAPACITANCE_MAX, "virtual-ground wiring, S7 closed and S4 open"),
    ("plate", "%", 0.0, 99.0, "MiM bottom plate to substrate"),
    ("ca", "fF", 0.0, CAPACITANCE_MAX, "extra on s1top"),
    ("cb", "fF", 0.0, CAPACITANCE_MAX, "extra on s2top"),
    ("ron", "kohm", 0.01, 1000.0, "switch on-resistance, each of the three in phase 2; it enters the noise only"),
    ("slew_ratio", "V", 0.03, 1.0, "slew current over gm"),
    ("target", "%", 1e-4, 10.0, "settling error held by the design"),
    ("bias", "uA", 0.0, 100.0, "OTA bias branches and reference, added to the supply current"),
    ("cload", "fF", 0.0, CAPACITANCE_MAX, "load on each output"),
)
RANGES = {name: (unit, low, high) for name, unit, low, high, _ in INPUTS}


def _quantity(name):
    """argparse type of an input: a finite number in its range, or a message with the value and its unit."""
    unit, low, high = RANGES[name]

    def convert(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number of {unit}") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{text} is not a number of {unit}")
        if not low <= value <= high:
            raise argparse.ArgumentTypeError(f"{text} {unit} must be from {low:g} to {high:g} {unit}")
        return value
    return convert


def option(name):
    return f"--{name.replace('_', '-')}"


def add_arguments(parser):
    views = parser.add_subparsers(dest="view", required=True)
    for name, text in (("table1", "Table I: noise of the CP and conventional integrators"),
                       ("table2", "Table II: CP noise against the bottom-plate parasitic")):
        view = views.add_parser(name, help=text)
        view.add_argument("--json", action="store_true", help="print the rows as JSON")
    design = views.add_parser("design", help="loading, settling, noise and current ratio at a design point")
    design.add_argument("--spec", default="signoff/cp_integrator.limits.toml",
                        help="locked limits that give the rows, band, load, vfs and the tt corner "
                             "(default %(default)s)")
    design.add_argument("--record", default="sizing/cp_integrator.toml",
                        help="sizing record that gives Cs1, Ci and the CMFB capacitors at the kit's nominal MiM "
                             "figures, Ron from its switches and the input pair's gate from its OTA")
    design.add_argument("--runs", default="build/model_design",
                        help="run folder of the switch bench and the OTA's operating point, which give the "
                             "default Ron and input pair gate (default %(default)s)")
    design.add_argument("--json", action="store_true", help="print the inputs and figures as JSON")
    for name, unit, low, high, text in INPUTS:
        if name in FROM_RECORD:
            origin = f"default {FROM_RECORD[name]}"
        elif name == "cload":
            origin = "default the specification's"
        else:
            origin = f"default {DEFAULTS[name]:g}"
        # argparse formats help with %, so a percent sign is written twice
        design.add_argument(option(name), type=_quantity(name), default=None,
                            help=f"{text}, {low:g} to {high:g} {unit} ({origin})".replace("%", "%%"))


class Inputs:
    """Value, unit and origin of each input: an option, the sizing record, the specification or a default.

    The defaults are found only where an option does not give the input, so that a design given in full
    reads no record and runs no bench. A copy shares the figures found, so each bench runs once.
    """

    def __init__(self, arguments, specification):
        self.arguments, self.specification = arguments, specification
        self.read = {}        # records read, by role
        self.found = {}       # defaults from the record, by input
        self.values = {}
        for name, unit, *_ in INPUTS:
            given = getattr(arguments, name)
            self.values[name] = (given, unit, "option") if given is not None else self.default(name)

    def default(self, name):
        unit = RANGES[name][0]
        if name in FROM_RECORD:
            value, origin = self.from_record(name)
            return value, unit, origin
        if name == "cload":
            return self.specification.cload / FEMTO, unit, "specification"
        return DEFAULTS[name], unit, "default"

    def from_record(self, name):
        if name not in self.found:
            record, limits, runs = self.arguments.record, self.specification.path, self.arguments.runs
            if name in ("cs1", "ci"):
                self.found |= _record_capacitors(record)
            elif name == "ccmfb":
                self.found[name] = _record_cmfb(record)
            elif name == "cgate":
                self.found[name] = _record_gate(record, limits, runs)
            else:
                self.found[name] = _record_ron(record, limits, runs)
            self.read["sizing record"] = record
        return self.found[name]

    def given(self):
        return [name for name, (_, _, origin) in self.values.items() if origin == "option"]

    def with_default(self, name):
        """A copy with one input at its default."""
        return self.with_value(name, self.default(name))

    def with_value(self, name, entry):
        other = copy.copy(self)
        other.values = self.values | {name: entry}
        return other


def _record_capacitors(path):
    capacitor = sizing.load(path).capacitor
    if capacitor.cs1_units != capacitor.cs2_units:
        raise sizing.SizingError(f"{path}: the equation model takes Cs1 = Cs2, not {capacitor.cs1_units} and "
                                 f"{capacitor.cs2_units} units")
    unit = kit.mim_unit(capacitor.unit_w_um, capacitor.unit_l_um) / FEMTO
    size = f"{capacitor.unit_w_um:g} x {capacitor.unit_l_um:g} um"
    return {name: (count * unit, f"record, {count} units of {size}, {unit:.2f} fF at the kit's nominal MiM")
            for name, count in (("cs1", capacitor.cs1_units), ("ci", capacitor.ci_units))}


def _in_range(name, value, where):
    """A default from the record must lie in the range that the option takes."""
    unit, low, high = RANGES[name]
    if not low <= value <= high:
        raise eq.ModelError(f"{where} = {value:g} {unit}, outside the range of {option(name)}, {low:g} to {high:g} "
                            f"{unit}")
    return value


def _record_cmfb(path):
    """Each output carries the held units and, laid across them in phase 2, its refresh unit."""
    cmfb = sizing.load(path).cmfb
    unit = kit.mim_unit(cmfb.unit_w_um, cmfb.unit_l_um) / FEMTO
    units = cmfb.held_units + cmfb.refresh_units
    value = _in_range("ccmfb", units * unit, f"{path}: the CMFB of {units} units of {unit:.2f} fF gives ccmfb")
    return value, (f"record, {cmfb.held_units} held + {cmfb.refresh_units} refresh units of {cmfb.unit_w_um:g} x "
                   f"{cmfb.unit_l_um:g} um in phase 2, {unit:.2f} fF at the kit's nominal MiM")


def _tt(limits_path, what):
    try:
        return ota.corners(limits_path)["tt"]
    except KeyError:
        raise spec.SpecError(f"{limits_path}: no corner tt, at which {what}") from None


def _record_gate(record_path, limits_path, folder):
    """One side's input pair gate, cgg times the count, at the ota bench's operating point on the record's
    cp_ota schematic at the tt corner of the limits."""
    record = sizing.load(record_path)
    corner = _tt(limits_path, "the record's OTA is measured")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cp_ota.spice").write_text(netlist.ota_spice(record))
    devices = ota.operating_point(ROOT, record, folder, corner, folder)
    value = _in_range("cgate", ota.hand(devices).c_gate / FEMTO,
                      f"{record_path}: the ota bench's operating point in {folder} gives cgate")
    pair = next(device for device in devices if device.group == "input" and device.label == "p")
    return value, (f"record, cp_ota input pair cgg at tt, {pair.count} x {pair.values['cgg'] / FEMTO:.2f} fF at "
                   f"the ota bench's operating point on the record's schematic, {corner.vdd:g} V, {corner.temp:g} C")


def _record_ron(record_path, limits_path, folder):
    """A third of the phase-2 path S5 + S6 + S7: each position's largest Ron over its range in the switch
    bench, on the record's switch schematics at the tt corner of the limits."""
    record = sizing.load(record_path)
    corner = _tt(limits_path, "the record's switches are measured")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for name in record.switches:
        path = folder / f"{netlist.switch_cell(name)}.spice"
        path.write_text(netlist.switch_spice(record, name))
        cells.append(f".include {path.resolve()}")
    body = SWITCH_BENCH.read_text().split("\n", 1)[1]
    deck = "\n".join([f"* switch bench on the switches of {record_path} at tt", spice.kit_models(corner.process),
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", *cells, body])
    names = [f"{position}_ron_kohm" for position in PHASE2_PATH]
    figures = spice.run(deck, folder, "switches", names)
    values = [figures[name][-1] for name in names]
    _, low, high = RANGES["ron"]
    for name, value in zip(names, values):
        if not low <= value <= high:
            raise eq.ModelError(f"{record_path}: the switch bench in {folder} gives {name} = {value:g} kohm, outside "
                                f"the range of Ron, {low:g} to {high:g} kohm")
    parts = " + ".join(f"{value:.2f}" for value in values)
    return sum(values) / 3, (f"record, a third of S5 + S6 + S7 = {parts} kohm, each its largest over its range "
                             f"in benches/switches.sp on the record's schematics at tt, {corner.vdd:g} V, "
                             f"{corner.temp:g} C")


def table1_text(rows):
    lines = [f"Table I: Cs = 8 pF, Ron = 200 ohm, {eq.PAPER_TEMP:g} K, OSR {eq.PAPER_OSR}, input-referred in band",
             "integrator  gm (mA/V)  equation (dBV)  network (dBV)  paper calc (dBV)  paper sim (dBV)  "
             "equation - calc (dB)"]
    for row in rows:
        lines.append(f"{row['kind']:<11} {1e3 * eq.PAPER_GM[row['kind']]:>9.1f}  {row['equation_dbv']:>14.2f}  "
                     f"{row['network_dbv']:>13.2f}  {row['paper_calc_dbv']:>16.1f}  {row['paper_sim_dbv']:>15.1f}  "
                     f"{row['equation_dbv'] - row['paper_calc_dbv']:>20.2f}")
    lines.append("parts of the equation (dBV):")
    for row in rows:
        parts = row["parts_dbv"]
        lines.append(f"  {row['kind']:<5} sampled {parts['sampled']:.2f}  switches {parts['switches']:.2f}  "
                     f"OTA {parts['ota']:.2f}")
    return "\n".join(lines)


def table2_text(rows):
    lines = [f"Table II: CP, Cs = 8 pF, gm = {1e3 * eq.PAPER_TABLE2_GM:g} mA/V, Rout = "
             f"{eq.PAPER_TABLE2_ROUT / 1e6:g} Mohm, Ron = {eq.PAPER_RON:g} ohm, top plates at a quarter of the "
             f"bottom plates, {eq.PAPER_SWITCH_PARASITIC / FEMTO:g} fF at each switch terminal",
             "bottom plate (%)  network (dBV)  paper (dBV)  network - paper (dB)  k_in    k"]
    for row in rows:
        lines.append(f"{row['bottom_plate_pct']:>16g}  {row['network_dbv']:>13.2f}  {row['paper_dbv']:>11.1f}  "
                     f"{row['network_dbv'] - row['paper_dbv']:>19.2f}  {row['k_in']:.4f}  {row['k']:.4f}")
    lines.append("The 0 % row has no switch parasitics either, like the paper's run without parasitics.")
    return "\n".join(lines)


def cp_design(inputs):
    value = {name: entry[0] for name, entry in inputs.items()}
    femto = {name: value[name] * FEMTO for name, entry in inputs.items() if entry[1] == "fF"}
    loads = eq.Loads(cin=femto["cgate"], cwire=femto["cwire"], cload=femto["cload"], ccmfb=femto["ccmfb"],
                     cout=femto["cout"], plate=value["plate"] / 100)
    return eq.Design("cp", 2 * femto["cs1"], femto["ci"], loads, value["ron"] * 1e3, value["slew_ratio"],
                     {"s1top": femto["ca"], "s2top": femto["cb"]})


def _settled(design, target, clocking):
    """The switches' time constant must reach the target within the window, as the noise model assumes."""
    settled = eq.settled_switches(target, clocking.window)
    if design.switch_tau > settled:
        name = "CP" if design.kind == "cp" else "conventional"
        raise eq.ModelError(f"the {name} integrator's switches have a time constant of "
                            f"{design.switch_tau * 1e9:.3g} ns, longer than the {settled * 1e9:.1f} ns that settles "
                            f"to the target in the window, and the noise model takes each phase as settled")
    return settled


def _figures(design, specification, target, clocking, bias):
    state, settling, result, noise = eq.evaluate(design, specification, target, clocking)
    settled = _settled(design, target, clocking)
    return {
        "kind": design.kind,
        "cs_ff": design.cs / FEMTO,
        "ci_ff": design.ci / FEMTO,
        "k": result.k,
        "k_in": result.k_in,
        "k_dac": result.k_dac,
        "beta": state.beta,
        "cl_ff": state.cl / FEMTO,
        "cl_over_beta_ff": state.cl_over_beta / FEMTO,
        "bottom_step_v": settling.bottom_step,
        "kick_v": settling.kick,
        "wrong_way_v": settling.wrong_way,
        "slew_v": settling.slew,
        "slew_charge_fc": settling.charge / FEMTO,
        "linear_from_v": settling.linear,
        "gm_us": settling.gm * 1e6,
        "slew_current_ua": settling.slew_current * 1e6,
        "supply_ua": eq.ota_supply(settling.slew_current, bias * 1e-6) * 1e6,
        "tau_ns": settling.tau * 1e9,
        "t_slew_ns": settling.t_slew * 1e9,
        "switch_tau_ns": design.switch_tau * 1e9,
        "settled_switch_tau_ns": settled * 1e9,
        "noise_uv": math.sqrt(noise) * 1e6,
        "noise_parts_uv": {name: math.sqrt(2 * getattr(result.noise, name) / specification.osr) * 1e6
                           for name in ("sampled", "switches", "ota")},
    }


def _finite(value, where="figures"):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise eq.ModelError(f"{where} comes out as {value}")


def solve(values, specification, clocking):
    """The CP design of the inputs and its equal-noise conventional counterpart, with the current ratio at
    three loads; an input that the model cannot take raises ModelError."""
    target, bias = values["target"][0] / 100, values["bias"][0]
    cp = cp_design(values)
    saving, conventional = [], None
    cases = (("specified load", cp.loads), ("no external load", dataclasses.replace(cp.loads, cload=0.0)),
             ("capacitors only", eq.Loads()))
    try:
        for name, loads in cases:
            ours = dataclasses.replace(cp, loads=loads)
            _settled(ours, target, clocking)
            theirs = eq.equal_noise_conventional(ours, specification, target, clocking)
            _settled(theirs, target, clocking)
            conventional = conventional or theirs
            gm_cp = eq.evaluate(ours, specification, target, clocking)[1].gm
            gm_conv = eq.evaluate(theirs, specification, target, clocking)[1].gm
            saving.append({"case": name, "conv_cs_ff": theirs.cs / FEMTO, "gm_cp_us": gm_cp * 1e6,
                           "gm_conv_us": gm_conv * 1e6, "ota_current_ratio": gm_conv / gm_cp})
        designs = [_figures(cp, specification, target, clocking, bias),
                   _figures(conventional, specification, target, clocking, bias)]
    except (ArithmeticError, ValueError, np.linalg.LinAlgError) as error:
        # ModelError is a ValueError; the others are the arithmetic of a design outside the model
        raise eq.ModelError(str(error) or type(error).__name__) from None
    _finite(designs, "designs")
    _finite(saving, "saving")
    return designs, saving


def _solves(inputs, specification, clocking):
    try:
        solve(inputs.values, specification, clocking)
    except eq.ModelError:
        return False
    return True


def _solve_or_blame(inputs, specification, clocking):
    """solve(), or an error that names the fewest given options whose defaults make the design solvable.

    With every given option at its default, each is then given back in turn and kept where the design stays
    solvable, so that the options left are each needed.
    """
    try:
        return solve(inputs.values, specification, clocking)
    except eq.ModelError as error:
        problem = error
    given = inputs.given()
    trial = inputs
    for name in given:
        trial = trial.with_default(name)
    if not given or not _solves(trial, specification, clocking):
        raise eq.ModelError(f"the design cannot be solved ({problem}), even with every input at its default "
                            f"and the record {inputs.arguments.record}")
    culprits = list(given)
    for name in given:
        back = trial.with_value(name, inputs.values[name])
        if _solves(back, specification, clocking):
            trial = back
            culprits.remove(name)
    named = " and ".join(f"{option(name)} {inputs.values[name][0]:g} {inputs.values[name][1]}" for name in culprits)
    defaults = "its default" if len(culprits) == 1 else "their defaults"
    raise eq.ModelError(f"the design cannot be solved ({problem}) with {named}, which at {defaults} can be solved")


def rows(report_designs, specification, target_pct):
    """The rows of the specification that the model's figures meet or miss, for each design.

    The settling figure is the design target, for which gm is solved, so its row reads 'target' and not 'met'.
    A target above the row's limit still reads FAIL.
    """
    k_limit = f"{specification.k_min:g} to {specification.k_max:g}"
    # the limits back in the rows' own units, without the last bit that the scaling to SI left
    noise_max, supply_max = round(specification.noise_max * 1e6, 9), round(specification.supply_max * 1e6, 9)
    settle_max = round(specification.settle_max * 100, 12)
    table = []
    for name, key, limit, low, high, unit, form in (
            ("coefficient", "k", k_limit, specification.k_min, specification.k_max, "", ".4f"),
            ("noise", "noise_uv", f"at most {noise_max:g} uV", -math.inf, noise_max, "uV", ".2f"),
            ("supply_current", "supply_ua", f"at most {supply_max:g} uA", -math.inf, supply_max, "uA", ".2f")):
        values = [design[key] for design in report_designs]
        table.append({"row": name, "limit": limit, "unit": unit, "format": form, "values": values,
                      "verdicts": ["met" if low <= value <= high else "FAIL" for value in values]})
    table.append({"row": "settling", "limit": f"at most {settle_max:g} %", "unit": "%", "format": ".4g",
                  "values": [target_pct, target_pct],
                  "verdicts": ["target" if target_pct <= settle_max else "FAIL"] * 2})
    return table


def missed(report):
    """The rows that either design misses."""
    return [row["row"] for row in report["rows"] if "FAIL" in row["verdicts"]]


def design_report(arguments):
    specification = spec.load(arguments.spec)
    clocking = eq.Clocking(specification.fs)
    inputs = Inputs(arguments, specification)
    designs, saving = _solve_or_blame(inputs, specification, clocking)
    target = inputs.values["target"][0]
    return {
        "trace": trace.stamp({"limits": arguments.spec} | inputs.read),
        "spec": str(specification.path),
        "noise_max_uv": specification.noise_max * 1e6,
        "osr": specification.osr,
        "temp_c": specification.temp - spec.CELSIUS,
        "window_ns": clocking.window * 1e9,
        "target_pct": target,
        "inputs": {name: {"value": value, "unit": unit, "from": origin}
                   for name, (value, unit, origin) in inputs.values.items()},
        "smallest_cs_ff": eq.smallest_cs(specification.noise_max, specification.osr, specification.temp) / FEMTO,
        "designs": designs,
        "rows": rows(designs, specification, target),
        "saving": saving,
    }


def design_text(report):
    lines = [trace.text(report["trace"]),
             f"Specification {report['spec']}: {report['noise_max_uv']:g} uV in band, OSR {report['osr']:g}, "
             f"{report['temp_c']:g} C; settling window {report['window_ns']:.1f} ns from p2d, design target "
             f"{report['target_pct']:g} %",
             f"Smallest Cs per side that the noise row allows, either integrator: {report['smallest_cs_ff']:.2f} fF",
             "", "Inputs per side:"]
    for name, entry in report["inputs"].items():
        lines.append(f"  {name:<11}{entry['value']:>9g} {entry['unit']:<5} {entry['from']}")
    lines.append("")
    table = (("Cs per side, Cs1 + Cs2 of CP (fF)", "cs_ff", ".1f"), ("Ci (fF)", "ci_ff", ".1f"),
             ("k", "k", ".4f"), ("k input path", "k_in", ".4f"), ("k DAC path", "k_dac", ".4f"),
             ("beta", "beta", ".4f"), ("CL (fF)", "cl_ff", ".1f"), ("CL/beta (fF)", "cl_over_beta_ff", ".1f"),
             ("driven plate step at p2d (V)", "bottom_step_v", ".3f"),
             ("virtual-ground kick (V)", "kick_v", ".3f"), ("wrong-way output step (V)", "wrong_way_v", ".3f"),
             ("slew distance (V)", "slew_v", ".3f"), ("slewing charge (fC)", "slew_charge_fc", ".1f"),
             ("linear settling from (V)", "linear_from_v", ".3f"), ("gm needed (uS)", "gm_us", ".2f"),
             ("slew current needed (uA)", "slew_current_ua", ".2f"), ("supply current (uA)", "supply_ua", ".2f"),
             ("time constant (ns)", "tau_ns", ".1f"), ("slewing time (ns)", "t_slew_ns", ".1f"),
             ("switch time constant (ns)", "switch_tau_ns", ".2f"),
             ("noise, differential in band (uV)", "noise_uv", ".1f"))
    cp, conventional = report["designs"]
    # a column is as wide as its widest figure, so that two figures never run together
    cells = [(label, f"{cp[key]:{form}}", f"{conventional[key]:{form}}") for label, key, form in table]
    cells += [(f"  of which {name} (uV)", f"{cp['noise_parts_uv'][name]:.1f}",
               f"{conventional['noise_parts_uv'][name]:.1f}") for name in ("sampled", "switches", "ota")]
    left = max(len("CP"), *(len(cell[1]) for cell in cells)) + 2
    right = max(len("conventional"), *(len(cell[2]) for cell in cells)) + 2
    lines.append(f"{'':<36}{'CP':>{left}}{'conventional':>{right}}")
    lines += [f"{label:<36}{first:>{left}}{second:>{right}}" for label, first, second in cells]
    lines += ["", "Ron enters the noise only. The settling figures take the OTA alone, and the switches must settle",
              f"with a time constant within {cp['settled_switch_tau_ns']:.1f} ns, which reaches the target in the window."]
    lines += ["", "Rows of the specification, CP and conventional:"]
    for row in report["rows"]:
        unit = f" {row['unit']}" if row["unit"] else ""
        figures = ", ".join(f"{value:{row['format']}}{unit} {verdict}"
                            for value, verdict in zip(row["values"], row["verdicts"]))
        lines.append(f"  {row['row']:<15} {figures}  (limit {row['limit']})")
    lines += ["  The settling figure is the design target, for which the gm above is solved, and not a figure of the",
              "  design. The supply current is the OTA's, four times the slew current and the bias, without the",
              "  clock logic."]
    failed = missed(report)
    lines.append(f"  Missed: {', '.join(failed)}." if failed else "  No row missed.")
    lines += ["", "OTA current, conventional over CP, at equal noise:"]
    for row in report["saving"]:
        lines.append(f"  {row['case']:<18} conventional Cs {row['conv_cs_ff']:.1f} fF  gm {row['gm_conv_us']:.2f} "
                     f"against {row['gm_cp_us']:.2f} uS  ratio {row['ota_current_ratio']:.2f}")
    return "\n".join(lines)


def run(arguments):
    if arguments.view in ("table1", "table2"):
        stamp = trace.stamp({})
        paper = eq.table1() if arguments.view == "table1" else eq.table2()
        if arguments.json:
            print(json.dumps({"trace": stamp, "rows": paper}, indent=2, default=float))
        else:
            print(trace.text(stamp))
            print(table1_text(paper) if arguments.view == "table1" else table2_text(paper))
        return 0
    report = design_report(arguments)
    print(json.dumps(report, indent=2, default=float) if arguments.json else design_text(report))
    return 1 if missed(report) else 0
