"""The `figpump model` command: the paper's tables and the design figures of the equation model."""

import argparse
import dataclasses
import json
import math

from . import equations as eq
from . import kit, sizing, spec

FEMTO = 1e-15

# DESIGN POINT
# Loads are per side. The CMFB puts a held (50 fF) and a sense (25 fF) capacitor on each output in phase 2.
# The plate figure is metal3 to substrate from the kit's extraction rules on a 6.5 um unit. Cs1 and Ci come
# from the sizing record unless given.
DEFAULTS = {
    "cgate": 30.0, "ccmfb": 75.0, "cout": 10.0, "cwire": 20.0, "plate": 3.0, "ca": 0.0, "cb": 0.0, "ron": 14.0,
    "slew_ratio": 0.13, "target": 0.02,
}

# name, unit, whether 0 is allowed, highest value, help
INPUTS = (
    ("cs1", "fF", False, None, "Cs1 = Cs2 of the CP integrator"),
    ("ci", "fF", False, None, "Ci of the CP integrator"),
    ("cgate", "fF", True, None, "input pair gate"),
    ("ccmfb", "fF", True, None, "CMFB capacitors on an output in phase 2"),
    ("cout", "fF", True, None, "OTA output node"),
    ("cwire", "fF", True, None, "virtual-ground wiring, S7 closed and S4 open"),
    ("plate", "%", True, 100.0, "MiM bottom plate to substrate"),
    ("ca", "fF", True, None, "extra on s1top"),
    ("cb", "fF", True, None, "extra on s2top"),
    ("ron", "kohm", False, None, "switch on-resistance"),
    ("slew_ratio", "V", False, None, "slew current over gm"),
    ("target", "%", False, 100.0, "settling error held by the design"),
    ("cload", "fF", True, None, "load on each output"),
)


def _quantity(unit, zero, high):
    """argparse type of an input: a finite number in its range, or a message with the value and its unit."""
    def convert(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number of {unit}") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{text} is not a number of {unit}")
        if value < 0 or (value == 0 and not zero):
            raise argparse.ArgumentTypeError(f"{text} {unit} must be {'at least 0' if zero else 'above 0'}")
        if high is not None and value >= high:
            raise argparse.ArgumentTypeError(f"{text} {unit} must be below {high:g} {unit}")
        return value
    return convert


def add_arguments(parser):
    views = parser.add_subparsers(dest="view", required=True)
    for name, text in (("table1", "Table I: noise of the CP and conventional integrators"),
                       ("table2", "Table II: CP noise against the bottom-plate parasitic")):
        view = views.add_parser(name, help=text)
        view.add_argument("--json", action="store_true", help="print the rows as JSON")
    design = views.add_parser("design", help="loading, settling, noise and current ratio at a design point")
    design.add_argument("--spec", default="signoff/cp_integrator.limits.toml",
                        help="locked limits that give the noise row, band, load and vfs (default %(default)s)")
    design.add_argument("--record", default="sizing/cp_integrator.toml",
                        help="sizing record that gives Cs1 and Ci, at the kit's nominal MiM figures")
    design.add_argument("--json", action="store_true", help="print the inputs and figures as JSON")
    for name, unit, zero, high, text in INPUTS:
        if name in ("cs1", "ci"):
            origin = "default from the sizing record"
        elif name == "cload":
            origin = "default the specification's"
        else:
            origin = f"default {DEFAULTS[name]:g}"
        # argparse formats help with %, so a percent sign is written twice
        design.add_argument(f"--{name.replace('_', '-')}", type=_quantity(unit, zero, high), default=None,
                            help=f"{text}, {unit} ({origin})".replace("%", "%%"))


def design_inputs(arguments, specification):
    """Value, unit and origin of each input: an option, the sizing record, the specification or a default."""
    inputs = {}
    record = None
    for name, unit, _, _, _ in INPUTS:
        given = getattr(arguments, name)
        if given is not None:
            inputs[name] = (given, unit, "option")
        elif name in ("cs1", "ci"):
            record = record or _record_capacitors(arguments.record)
            inputs[name] = (record[name][0], unit, record[name][1])
        elif name == "cload":
            inputs[name] = (specification.cload / FEMTO, unit, "specification")
        else:
            inputs[name] = (DEFAULTS[name], unit, "default")
    return inputs


def _record_capacitors(path):
    capacitor = sizing.load(path).capacitor
    if capacitor.cs1_units != capacitor.cs2_units:
        raise sizing.SizingError(f"{path}: the equation model takes Cs1 = Cs2, not {capacitor.cs1_units} and "
                                 f"{capacitor.cs2_units} units")
    unit = kit.mim_unit(capacitor.unit_w_um, capacitor.unit_l_um) / FEMTO
    size = f"{capacitor.unit_w_um:g} x {capacitor.unit_l_um:g} um"
    return {name: (count * unit, f"record, {count} units of {size}, {unit:.2f} fF at the kit's nominal MiM")
            for name, count in (("cs1", capacitor.cs1_units), ("ci", capacitor.ci_units))}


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


def _figures(design, specification, target, clocking):
    state, settling, result, noise = eq.evaluate(design, specification, target, clocking)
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
        "tau_ns": settling.tau * 1e9,
        "t_slew_ns": settling.t_slew * 1e9,
        "noise_uv": math.sqrt(noise) * 1e6,
        "noise_parts_uv": {name: math.sqrt(2 * getattr(result.noise, name) / specification.osr) * 1e6
                           for name in ("sampled", "switches", "ota")},
    }


def design_report(arguments):
    specification = spec.load(arguments.spec)
    clocking = eq.Clocking(specification.fs)
    inputs = design_inputs(arguments, specification)
    target = inputs["target"][0] / 100
    cp = cp_design(inputs)

    # EQUAL-NOISE CURRENT RATIO
    saving, conventional = [], None
    cases = (("specified load", cp.loads), ("no external load", dataclasses.replace(cp.loads, cload=0.0)),
             ("capacitors only", eq.Loads()))
    for name, loads in cases:
        ours = dataclasses.replace(cp, loads=loads)
        theirs = eq.equal_noise_conventional(ours, specification, target, clocking)
        conventional = conventional or theirs
        gm_cp = eq.evaluate(ours, specification, target, clocking)[1].gm
        gm_conv = eq.evaluate(theirs, specification, target, clocking)[1].gm
        saving.append({"case": name, "conv_cs_ff": theirs.cs / FEMTO, "gm_cp_us": gm_cp * 1e6,
                       "gm_conv_us": gm_conv * 1e6, "ota_current_ratio": gm_conv / gm_cp})

    return {
        "spec": str(specification.path),
        "noise_max_uv": specification.noise_max * 1e6,
        "osr": specification.osr,
        "temp_c": specification.temp - spec.CELSIUS,
        "window_ns": clocking.window * 1e9,
        "target_pct": inputs["target"][0],
        "inputs": {name: {"value": value, "unit": unit, "from": origin}
                   for name, (value, unit, origin) in inputs.items()},
        "smallest_cs_ff": eq.smallest_cs(specification.noise_max, specification.osr, specification.temp) / FEMTO,
        "designs": [_figures(cp, specification, target, clocking),
                    _figures(conventional, specification, target, clocking)],
        "saving": saving,
    }


def design_text(report):
    lines = [f"Specification {report['spec']}: {report['noise_max_uv']:g} uV in band, OSR {report['osr']:g}, "
             f"{report['temp_c']:g} C; settling window {report['window_ns']:.1f} ns from p2d, design target "
             f"{report['target_pct']:g} %",
             f"Smallest Cs per side that the noise row allows, either integrator: {report['smallest_cs_ff']:.2f} fF",
             "", "Inputs per side:"]
    for name, entry in report["inputs"].items():
        lines.append(f"  {name:<11}{entry['value']:>9g} {entry['unit']:<5} {entry['from']}")
    lines.append("")
    rows = (("Cs per side, Cs1 + Cs2 of CP (fF)", "cs_ff", ".1f"), ("Ci (fF)", "ci_ff", ".1f"), ("k", "k", ".4f"),
            ("k input path", "k_in", ".4f"), ("k DAC path", "k_dac", ".4f"), ("beta", "beta", ".4f"),
            ("CL (fF)", "cl_ff", ".1f"), ("CL/beta (fF)", "cl_over_beta_ff", ".1f"),
            ("driven plate step at p2d (V)", "bottom_step_v", ".3f"),
            ("virtual-ground kick (V)", "kick_v", ".3f"), ("wrong-way output step (V)", "wrong_way_v", ".3f"),
            ("slew distance (V)", "slew_v", ".3f"), ("slewing charge (fC)", "slew_charge_fc", ".1f"),
            ("linear settling from (V)", "linear_from_v", ".3f"), ("gm needed (uS)", "gm_us", ".2f"),
            ("slew current needed (uA)", "slew_current_ua", ".2f"), ("time constant (ns)", "tau_ns", ".1f"),
            ("slewing time (ns)", "t_slew_ns", ".1f"), ("noise, differential in band (uV)", "noise_uv", ".1f"))
    cp, conventional = report["designs"]
    lines.append(f"{'':<36}{'CP':>10}{'conventional':>14}")
    for label, key, form in rows:
        lines.append(f"{label:<36}{cp[key]:>10{form}}{conventional[key]:>14{form}}")
    for name in ("sampled", "switches", "ota"):
        lines.append(f"{'  of which ' + name + ' (uV)':<36}{cp['noise_parts_uv'][name]:>10.1f}"
                     f"{conventional['noise_parts_uv'][name]:>14.1f}")
    lines += ["", "OTA current, conventional over CP, at equal noise:"]
    for row in report["saving"]:
        lines.append(f"  {row['case']:<18} conventional Cs {row['conv_cs_ff']:6.1f} fF  gm {row['gm_conv_us']:.2f} "
                     f"against {row['gm_cp_us']:.2f} uS  ratio {row['ota_current_ratio']:.2f}")
    return "\n".join(lines)


def run(arguments):
    if arguments.view == "table1":
        rows = eq.table1()
        text = table1_text(rows)
    elif arguments.view == "table2":
        rows = eq.table2()
        text = table2_text(rows)
    else:
        rows = design_report(arguments)
        text = design_text(rows)
    print(json.dumps(rows, indent=2, default=float) if arguments.json else text)
