"""Operating point of cp_ota in the ota bench: a table of every device set, and the gain by hand from it.

The deck is the ota bench's circuit (benches/ota.sp up to its control block) on the emitted schematic, at one
corner of the locked limits. One instance of each set is read, since the instances of a set are equal.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, sizing, spice, trace

BENCH = "benches/ota.sp"
LIMITS = "signoff/cp_integrator.limits.toml"
# BSIM4 values read from each device; every one must come back as a number
QUANTITIES = ("id", "vds", "vgs", "vdsat", "vth", "gm", "gds", "gmbs", "cgg")
VALUE = re.compile(r"^\s*(x\w+)\.(\w+)\s*=\s*(\S*)\s*$")


class OtaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    group: str
    label: str        # side, or "" for a shared group
    instance: str     # the first instance of the set, which is read
    count: int        # instances in the set
    values: dict      # QUANTITIES of one instance, SI units, magnitudes

    @property
    def name(self):
        return f"{self.group}{'_' + self.label if self.label else ''}"

    @property
    def margin(self):
        """vds - vdsat of one instance, V: below zero the device has left saturation."""
        return self.values["vds"] - self.values["vdsat"]

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]


def corners(path=LIMITS):
    """The corners of the locked limits, by name, with the process, supply and temperature of each."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise OtaError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OtaError(f"{path}: not TOML ({error})") from None
    kit.check_limits(data.get("kit"), path)
    found = {}
    for entry in data.get("corner", []):
        where = f"{path}: corner {entry.get('name', '?')}"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise OtaError(f"{where} has no {key}")
        vdd, temp = entry["vdd"], entry["temp"]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (vdd, temp)):
            raise OtaError(f"{where}: vdd and temp must be numbers")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(vdd), float(temp))
    if not found:
        raise OtaError(f"{path}: no [[corner]] entries")
    return found


def sets(record):
    """(group, label, first instance, count) of every device set of cp_ota, as the emitter writes them."""
    return [(group, label, netlist.ota_instance(group, label, 0), record.ota[group].count)
            for group, label, *_ in netlist.ota_connections()]


def _probe(group, instance):
    model, _ = netlist.ota_device(group)
    return f"@m.xota.{instance}.m{model}"


def deck(root, record, cells, corner):
    """The ota bench's circuit with a control block that prints the operating point of one instance per set."""
    bench = Path(root, BENCH).read_text()
    if ".control" not in bench:
        raise OtaError(f"{BENCH} has no control block")
    body = bench.split("\n", 1)[1].split(".control", 1)[0]
    lines = [f"* operating point of cp_ota at {corner.name}", spice.kit_models(corner.process),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f".include {Path(cells, 'cp_ota.spice').resolve()}", body, ".control", "set num_threads=1", "op"]
    for group, _, instance, _ in sets(record):
        for quantity in QUANTITIES:
            lines.append(f"let q = {_probe(group, instance)}[{quantity}]")
            lines.append(f'echo "{instance}.{quantity} = $&q"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, record, where="deck"):
    """The devices of the record from the printed values; a value missing, garbled or not finite is an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        instance, quantity, word = match.groups()
        if quantity not in QUANTITIES:
            continue
        try:
            number = float(word)
        except ValueError:
            raise OtaError(f"{where}: {instance}.{quantity} = {word!r} is not a number") from None
        if not math.isfinite(number):
            raise OtaError(f"{where}: {instance}.{quantity} is {word}")
        values.setdefault(instance, {})[quantity] = abs(number)
    devices = []
    for group, label, instance, count in sets(record):
        found = values.get(instance, {})
        missing = [quantity for quantity in QUANTITIES if quantity not in found]
        if missing:
            raise OtaError(f"{where}: no {', '.join(missing)} for {instance}")
        if found["id"] <= 0:
            raise OtaError(f"{where}: {instance} carries no current")
        devices.append(Device(group, label, instance, count, found))
    return devices


def operating_point(root, record, cells, corner, folder):
    text = deck(root, record, cells, corner)
    try:
        figures = spice.run(text, folder, f"ota_op_{corner.name}")
    except spice.SpiceError as error:
        raise OtaError(str(error)) from None
    log = Path(folder, f"ota_op_{corner.name}.log").read_text()
    return parse(log, record, f"ota_op_{corner.name} in {folder}")


def least_margin(devices):
    """The device with the least vds - vdsat."""
    if not devices:
        raise OtaError("no devices to compare")
    return min(devices, key=lambda device: device.margin)


def _side(devices, group):
    """One side's set of a group: its conductances times the count."""
    for device in devices:
        if device.group == group and device.label in ("p", ""):
            scale = device.count
            return {key: device.values[key] * scale for key in ("gm", "gds", "gmbs", "cgg")}
    raise OtaError(f"no device of group {group}")


def _cascode(cascode, below):
    """Output resistance of a cascode over a resistance below it."""
    ro = 1 / cascode["gds"]
    return ro + below + (cascode["gm"] + cascode["gmbs"]) * ro * below


@dataclass(frozen=True)
class Hand:
    gm: float            # input pair, one side, S
    r_n: float           # looking down from the output, ohm
    r_p: float           # looking up from the output, ohm
    r_fold: float        # folding node to AC ground through the source and the input device, ohm
    fold_gain: float     # folding node over the input at DC, which multiplies the gate-drain overlap
    c_gate: float        # one side's gate capacitance from the operating point, overlaps left out, F

    @property
    def gain(self):
        return self.gm * self.r_n * self.r_p / (self.r_n + self.r_p)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def hand(devices):
    """Differential DC gain gm (R_N || R_P) from each device's gm, gmbs and gds, and the folding node's gain.

    ngspice's cgd of an input device at the operating point reads under 1 aF, without the gate-drain overlap
    that this gain multiplies, so the input capacitance at DC is measured instead (tests/test_ota.py).
    """
    pair = _side(devices, "input")
    r_fold = 1 / (_side(devices, "source")["gds"] + pair["gds"])
    r_sink = 1 / _side(devices, "sink")["gds"]
    p_cascode, n_cascode = _side(devices, "p_cascode"), _side(devices, "n_cascode")
    r_n = _cascode(n_cascode, r_sink)
    r_p = _cascode(p_cascode, r_fold)
    # into the PMOS cascode's source with the NMOS side as its load, in parallel with what the folding node holds
    into_cascode = (1 / p_cascode["gds"] + r_n) / (1 + (p_cascode["gm"] + p_cascode["gmbs"]) / p_cascode["gds"])
    z_fold = r_fold * into_cascode / (r_fold + into_cascode)
    fold_gain = pair["gm"] * z_fold
    return Hand(pair["gm"], r_n, r_p, r_fold, fold_gain, pair["cgg"])


def table(devices, corner):
    lines = [f"cp_ota at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), one instance of each set",
             f"{'set':<18} {'count':>5} {'id uA':>7} {'gm/Id':>6} {'vgs V':>6} {'vds V':>6} {'vdsat V':>7} "
             f"{'margin V':>8} {'gm/gds':>7}"]
    for device in devices:
        v = device.values
        lines.append(f"{device.name:<18} {device.count:>5} {v['id'] * 1e6:>7.3f} {device.gm_id:>6.1f} "
                     f"{v['vgs']:>6.3f} {v['vds']:>6.3f} {v['vdsat']:>7.3f} {device.margin:>8.3f} "
                     f"{v['gm'] / v['gds']:>7.0f}")
    least = least_margin(devices)
    figures = hand(devices)
    lines += [f"least margin: {least.name} {least.margin:.3f} V",
              f"by hand: gm {figures.gm * 1e6:.2f} uS, R_N {figures.r_n / 1e9:.3f} Gohm, R_P {figures.r_p / 1e9:.3f} Gohm, "
              f"gain {figures.gain_db:.2f} dB",
              f"folding node over the input at DC: {figures.fold_gain:.0f}; "
              f"input pair's gate, overlaps left out: {figures.c_gate * 1e15:.1f} fF per side"]
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("corners", nargs="*", help="corners of the locked limits (default: every corner)")
    parser.add_argument("--record", default="sizing/cp_integrator.toml", help="sizing record (default %(default)s)")
    parser.add_argument("--cells", default="cells", help="folder of the emitted schematics (default %(default)s)")
    parser.add_argument("--limits", default=LIMITS, help="locked limits with the corners (default %(default)s)")
    parser.add_argument("--runs", default="build/ota_op", help="run folder (default %(default)s)")


def _suggestion(arguments):
    """Commands that write the record's schematics and run this one on them: the project's record in cells/,
    any other in a folder of its own under build/, since netlist keeps cells/ for the project's record."""
    record = Path(arguments.record)
    if record.resolve() == netlist.PROJECT_RECORD:
        cells = "cells"
    else:
        cells = (Path("build") / record.stem / "cells").as_posix()
    words = [".venv/bin/figpump ota", *arguments.corners, "--record", str(arguments.record), "--cells", cells]
    if arguments.limits != LIMITS:
        words += ["--limits", str(arguments.limits)]
    return (f"write it with .venv/bin/figpump netlist {arguments.record} --cells {cells}, then run "
            f"{' '.join(words)}")


def run(arguments, root="."):
    record = sizing.load(arguments.record)
    known = corners(arguments.limits)
    names = arguments.corners or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise OtaError(f"{arguments.limits}: no corner {', '.join(unknown)} (corners: {', '.join(known)})")
    schematic = Path(arguments.cells, "cp_ota.spice")
    try:
        drawn = schematic.read_text()
    except OSError as error:
        raise OtaError(f"{schematic}: {error.strerror or error}") from None
    if drawn != netlist.ota_spice(record):
        raise OtaError(f"{schematic} is not the schematic of {arguments.record}; {_suggestion(arguments)}")
    print(trace.text(trace.stamp({"sizing record": arguments.record, "limits": arguments.limits,
                                  "schematic": schematic})))
    print()
    for name in names:
        devices = operating_point(root, record, arguments.cells, known[name], arguments.runs)
        print(table(devices, known[name]))
        print()
