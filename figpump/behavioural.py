"""Behavioural ngspice benches of the CP and conventional integrators, measured against the equation model."""

import functools
import math
import os
import shutil
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from figpump import equations as eq
from figpump import noise, spec, spice, trace

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "behavioural"
VALUES = DECKS / "values.toml"
LIBRARY = "integrators.lib"

LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"
GAP = 5e-9     # p1 and p2 are both low for this long at each end of a half period
EDGE = 0.1e-9

# nodes of a capacitance to ground, by deck parameter
PLATES = {"cp": {"s1bot": "c_s1bot", "s1top": "c_s1top", "s2top": "c_s2top", "s2bot": "c_s2bot",
                 "vg": "c_vg", "out": "c_out"},
          "conv": {"sbot": "c_s1bot", "stop": "c_s1top", "vg": "c_vg", "out": "c_out"}}


class BenchError(RuntimeError):
    pass


@functools.cache
def limits():
    """fs, vfs and the noise band of the locked specification."""
    return spec.load(LIMITS)


def period():
    return 1 / limits().fs


# CASES
@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    cs1: float
    ci: float
    ron: float
    gm: float
    rout: float
    temp: float
    parasitic: dict = field(default_factory=dict)

    def circuit(self):
        return eq.circuit(self.kind, self.cs1, self.ci, self.ron, self.gm, self.temp, rout=self.rout,
                          parasitic=self.parasitic)

    def state(self):
        """Phase-2 loading, with the grounded capacitances where equation (3) or (4) counts them."""
        get = self.parasitic.get
        if self.kind == "cp":
            loads = eq.Loads(cwire=get("vg", 0.0) + get("s2bot", 0.0), cload=get("out", 0.0))
            return eq.phase2("cp", 2 * self.cs1, self.ci, loads, get("s1top", 0.0) + get("s2top", 0.0))
        loads = eq.Loads(cwire=get("vg", 0.0) + get("stop", 0.0), cload=get("out", 0.0))
        return eq.phase2("conv", self.cs1, self.ci, loads)


def section5(kind, fraction, cs1, switch=eq.PAPER_SWITCH_PARASITIC):
    """Section V placement: the fraction at each bottom plate, a quarter of it at each top plate, and the
    switch parasitic at each switch terminal."""
    if kind == "cp":
        return eq.table2_parasitic(fraction, c=cs1, switch=switch)
    return {"sbot": fraction * cs1 + 2 * switch, "stop": fraction * cs1 / 4 + 2 * switch, "vg": switch}


def load_cases(path=VALUES):
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    cases = {}
    for name, table in tables.items():
        where = f"{path}: [{name}]"
        if not isinstance(table, dict):
            raise BenchError(f"{path}: {name} is not a table of element values")
        known = {"kind", "cs1", "ci", "ron", "gm", "rout", "temp", "parasitic", "section5"}
        unknown = sorted(set(table) - known)
        if unknown:
            raise BenchError(f"{where} has unknown keys {', '.join(unknown)}")
        try:
            values = {key: table[key] for key in ("kind", "cs1", "ci", "ron", "gm", "rout", "temp")}
        except KeyError as error:
            raise BenchError(f"{where} has no {error.args[0]}") from None
        if "section5" in table and "parasitic" in table:
            raise BenchError(f"{where} has both parasitic and section5, which would replace it")
        parasitic = _parasitic(table.get("parasitic", {}), values["kind"], where)
        if "section5" in table:
            fraction = table["section5"]
            if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 <= fraction < 1:
                raise BenchError(f"{where}: section5 = {fraction!r} is not a fraction of Cs1 from 0 to below 1")
            parasitic = section5(values["kind"], fraction, values["cs1"])
        case = Case(name, parasitic=parasitic, **values)
        try:
            case.circuit()
            if not case.rout > 0:
                raise eq.ModelError(f"Rout = {case.rout!r} must be above 0")
        except (eq.ModelError, TypeError) as error:
            raise BenchError(f"{where}: {error}") from None
        cases[name] = case
    return cases


def _parasitic(table, kind, where):
    if not isinstance(table, dict):
        raise BenchError(f"{where}: parasitic is not a table of node = farads")
    nodes = PLATES.get(kind, {})
    for node, farads in table.items():
        if node not in nodes:
            raise BenchError(f"{where}: parasitic.{node} is not a node of the {kind} bench "
                             f"({', '.join(nodes) or 'unknown kind'})")
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not 0 <= farads < math.inf:
            raise BenchError(f"{where}: parasitic.{node} = {farads!r} is not a capacitance of at least 0")
    return dict(table)


# DECK PARAMETERS
@dataclass(frozen=True)
class Run:
    """What a deck is run with besides the element values."""
    cycles: int = 1
    step: float = 0.0            # noise sample step, 0 for no noise
    switch_noise: bool = True
    ota_noise: bool = True
    seed: int = 1


def switch_off_times():
    """When p1 and p2 open their switches within a period, at half the falling edge."""
    half = period() / 2
    return half - GAP + EDGE / 2, 2 * half - GAP + EDGE / 2


def offsets(step):
    """Time from the last noise sample to the opening of the p1 and the p2 switches."""
    return tuple(time % step for time in switch_off_times())


def values_text(case, run):
    boltzmann = eq.BOLTZMANN
    step = run.step
    switch_rms = math.sqrt(2 * boltzmann * case.temp * case.ron / step) if step and run.switch_noise else 0.0
    ota_rms = math.sqrt(8 * boltzmann * case.temp / (3 * case.gm) / step) if step and run.ota_noise else 0.0
    grounded = {parameter: 0.0 for parameter in ("c_s1bot", "c_s1top", "c_s2top", "c_s2bot", "c_vg", "c_out")}
    for node, farads in case.parasitic.items():
        grounded[PLATES[case.kind][node]] += farads
    kind, tper, vfs = case.kind, period(), limits().vfs
    lines = [
        f"* Written by figpump.behavioural from behavioural/values.toml, case {case.name}",
        f".param cs1={case.cs1!r} cs2={case.cs1 if kind == 'cp' else 0.0!r} ci={case.ci!r}",
        f".param ron={case.ron!r} gm={case.gm!r} rout={case.rout!r} gcm={100 * case.gm!r}",
        # trrandom needs a step above zero even when its amplitude is zero; one second puts no breakpoint in
        # a run, and ngspice-45 was seen to stall at a breakpoint one period in with uic
        f".param nt={step or 1.0!r} vnr={switch_rms!r} vno={ota_rms!r}",
        ".param " + " ".join(f"{name}={value!r}" for name, value in grounded.items()),
        f".param tper={tper!r} tgap={GAP!r} tedge={EDGE!r} vfs={vfs!r} refgain={eq.REFERENCE_WEIGHT[kind]!r}",
        f".csparam tper={tper!r}",
        f".csparam tgap={GAP!r}",
        f".csparam vfs={vfs!r}",
        f".csparam ci={case.ci!r}",
        f".csparam cvg={grounded['c_vg']!r}",
        f".param cycles={run.cycles}",
        f".options seed={run.seed} temp={case.temp - 273.15!r}",
        "",
        ".subckt dut_se vin ref vcm vg out p1 p2",
        f"x1 vin ref vcm vg out p1 p2 {kind}_se",
        ".ends dut_se",
        ".subckt dut_fd vinp vinn refp refn vcm vgp vgn outp outn p1 p2",
        f"x1 vinp vinn refp refn vcm vgp vgn outp outn p1 p2 {kind}_fd",
        ".ends dut_fd",
        "",
    ]
    return "\n".join(lines)


def run_deck(deck, case, run, folder, expect=(), text=None):
    """Run one deck of behavioural/ in its own folder; text replaces the deck's own lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the folder is the deck's own; a table of an earlier run must not be read as this run's
    for path in folder.iterdir():
        if path.is_file():
            path.unlink()
    shutil.copyfile(DECKS / LIBRARY, folder / LIBRARY)
    (folder / "values.inc").write_text(values_text(case, run))
    if text is None:
        text = (DECKS / f"{deck}.sp").read_text()
    return spice.run(text, folder, deck, expect)


# MEASUREMENTS
def coefficient(case, folder, text=None):
    """k, k_in and k_dac on one cycle, single-ended and differential."""
    names = ("k_se", "k_in_se", "k_dac_se", "k_fd", "k_in_fd", "k_dac_fd")
    figures = run_deck("coef", case, Run(), folder, names, text)
    return {name: figures[name][-1] for name in names}


def time_constant(case, folder, text=None):
    figures = run_deck("tau", case, Run(cycles=1), folder, ("tau",), text)
    return figures["tau"][-1]


@dataclass(frozen=True)
class NoiseRun:
    differential: bool
    ci: float
    charge: tuple   # on the virtual ground at the middle of each p1, C
    output: tuple   # V

    @property
    def samples(self):
        return len(self.charge) - 1

    def k_in(self, coefficients):
        """The input-path coefficient of the same case, from the coef deck's figures."""
        return coefficients["k_in_fd" if self.differential else "k_in_se"]

    def in_band(self, coefficients):
        return noise.in_band(self.charge, self.ci, self.k_in(coefficients), limits().osr)


def transient_noise(case, folder, cycles, step, differential=False, seed=1, skip=2):
    """Charge on the virtual ground and output at the middle of each p1, after skip cycles."""
    deck = "noise_fd" if differential else "noise_se"
    run_deck(deck, case, Run(cycles=cycles + skip + 1, step=step, seed=seed), folder)
    table = _table(folder, deck, "noise.txt", ("time", "charge", "output"))
    middle = period() / 4
    charge = _per_cycle(table, "charge", middle, skip, deck, folder)
    output = _per_cycle(table, "output", middle, skip, deck, folder)
    return NoiseRun(differential, case.ci, tuple(charge), tuple(output))


def _table(folder, deck, name, columns):
    try:
        table = noise.read_table(Path(folder) / name, deck, folder)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    missing = [column for column in columns if column not in table]
    if missing:
        raise BenchError(f"{deck} in {folder}: {name} has no column {', '.join(missing)}")
    return table


def _per_cycle(table, column, at, skip, deck, folder):
    try:
        return noise.per_cycle(table["time"], table[column], period(), at, skip)
    except noise.NoiseError as error:
        raise BenchError(f"{deck} in {folder}: {error}") from None


def sampled_capacitor(case, folder, cycles, step, seed=1, skip=2):
    """Voltage held on the capacitor in the middle of each p2, after skip cycles."""
    run_deck("ktc", case, Run(cycles=cycles + skip + 1, step=step, ota_noise=False, seed=seed), folder)
    table = _table(folder, "ktc", "ktc.txt", ("time", "v(top)"))
    return _per_cycle(table, "v(top)", 3 * period() / 4, skip, "ktc", folder)


def static_noise(case, folder, cycles, step, seed=1):
    """Output noise power of the integrator held in phase 2 with OTA noise alone: transient and .noise."""
    figures = run_deck("static", case, Run(cycles=cycles, step=step, switch_noise=False, seed=seed), folder,
                       ("tran_v2", "noise_v2"))
    return figures["tran_v2"][-1], figures["noise_v2"][-1]


# HAND CALCULATIONS
def shorted_coefficient(ratio):
    """k of the differential CP integrator on the full-scale step with Cs2 shorted on one side, Cs1/Ci = ratio.

    The shorted side delivers Cs1 (vin - 2 Vr), the other Cs1 (vin - Vr). The OTA holds the virtual grounds
    equal but not at vcm, and their common mode v settles where both keep their charge:
    (ratio + 1) v - o/2 = -3 ratio a and (ratio/2 + 1) v + o/2 = 2 ratio a, with a = vfs/2 and o the
    differential output step. With both virtual grounds held at vcm the answer would be 1.25 ratio.
    """
    common = -ratio / (1.5 * ratio + 2)   # v/a
    half_output = 2 * ratio - (ratio / 2 + 1) * common
    return half_output / 2


def sampled_rc_variance(case, step):
    """Variance held on a capacitor sampled through Ron, with the bench's held noise samples."""
    phase = eq.Phase(("top",), (("top", eq.GROUND, case.ci),), (("top", "vcm", case.ron),))
    return float(eq.fluctuation(phase, case.temp, "switches", step, offsets(step)[0])[0, 0])


# SUITE
COEFFICIENT_CASES = ("paper_cp", "paper_conv", "paper_cp_section5", "paper_conv_section5", "design_cp")
COEFFICIENT_TOLERANCE = 0.002
POLE_CASES = ("pole_cp", "pole_conv")
TAU_TOLERANCE = 0.05          # the swapped feedback factors move the time constant by 17 to 20 %

# 400 cycles give a variance within sqrt(2/400) = 7.1 % (one sigma); 3.5 sigma keeps a factor of 2 out
NOISE_CYCLES = 400
NOISE_STEPS = 2000            # noise samples a period
NOISE_CASES = (("paper_cp", False), ("paper_conv", False), ("design_cp", True))
SAMPLED_CYCLES = 2000
SAMPLED_STEPS = 200
STATIC_CYCLES = 500           # four samples a cycle, each about five time constants apart
STATIC_TOLERANCE_DB = 0.5
LONG_CYCLES = 32768           # 128 bins below fs/(2 OSR), within sqrt(1/128) = 8.8 %
LONG_STEPS = 100              # both estimates come from this one run, so its source bandwidth cancels
SIGMAS = 3.5


@dataclass(frozen=True)
class Figure:
    name: str
    measured: float
    expected: float
    tolerance: float   # relative
    against: str       # what gave the expected value
    unit: str = ""

    @property
    def error(self):
        return self.measured / self.expected - 1

    @property
    def passed(self):
        return math.isfinite(self.measured) and abs(self.error) <= self.tolerance


def _statistical(count):
    return SIGMAS * noise.spread(count)


def coefficient_figures(case, measured):
    model = eq.switched_noise(case.circuit(), case.temp)
    figures = []
    for path, expected in (("k", model.k), ("k_in", model.k_in), ("k_dac", model.k_dac)):
        for style in ("se", "fd"):
            figures.append(Figure(f"{case.name} {path} {style}", measured[f"{path}_{style}"], expected,
                                  COEFFICIENT_TOLERANCE, "network model"))
    if case.kind == "cp":
        alpha1, alpha2 = eq.passive_gain(case.cs1, case.parasitic.get("s1top", 0.0),
                                         case.parasitic.get("s2top", 0.0))
        plain = case.cs1 / case.ci
        figures.append(Figure(f"{case.name} alpha1", measured["k_in_fd"] / plain, alpha1, COEFFICIENT_TOLERANCE,
                              "equation (alpha1)"))
        figures.append(Figure(f"{case.name} alpha2", measured["k_dac_fd"] / plain, alpha2, COEFFICIENT_TOLERANCE,
                              "equation (alpha2)"))
    return figures


def noise_expectation(case, step, differential):
    """In-band input-referred noise power from the network model with the bench's noise samples, and the
    share that the samples' bandwidth keeps of the white-noise figure."""
    sides = 2 if differential else 1
    osr = limits().osr
    white = eq.switched_noise(case.circuit(), case.temp).noise.in_band(osr)
    held = eq.switched_noise(case.circuit(), case.temp, step, offsets(step)).noise.in_band(osr)
    return sides * held, held / white


def cores():
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Task:
    function: object
    arguments: tuple
    cycles: int        # clock cycles that the deck simulates


def tasks(cases, folder):
    """Every deck of the suite by (measurement, case), with its function, arguments and cycles.

    The noise runs take k_in from the coefficient run of the same case, so every noise case is also a
    coefficient case. A run of n measured cycles simulates skip + 1 more (two skipped and one at the end).
    """
    folder, tper = Path(folder), period()
    found = {}
    for name in COEFFICIENT_CASES:
        found[("coef", name)] = Task(coefficient, (cases[name], folder / f"coef_{name}"), 1)
    found[("shorted", "paper_cp")] = Task(_shorted, (cases["paper_cp"], folder / "coef_shorted"), 1)
    for name in POLE_CASES:
        found[("tau", name)] = Task(time_constant, (cases[name], folder / f"tau_{name}"), 1)
    for name, differential in NOISE_CASES:
        found[("noise", name)] = Task(transient_noise, (cases[name], folder / f"noise_{name}", NOISE_CYCLES,
                                                        tper / NOISE_STEPS, differential), NOISE_CYCLES + 3)
    found[("sampled", "sampled_rc")] = Task(sampled_capacitor, (cases["sampled_rc"], folder / "ktc",
                                                                SAMPLED_CYCLES, tper / SAMPLED_STEPS),
                                            SAMPLED_CYCLES + 3)
    found[("static", "design_cp")] = Task(static_noise, (cases["design_cp"], folder / "static", STATIC_CYCLES,
                                                         2 * tper / NOISE_STEPS), STATIC_CYCLES)
    found[("long", "design_cp")] = Task(transient_noise, (cases["design_cp"], folder / "long", LONG_CYCLES,
                                                          tper / LONG_STEPS), LONG_CYCLES + 3)
    return found


def deck_name(key, task):
    return f"{key[0]} {key[1]} ({task.cycles} cycle{'s' if task.cycles != 1 else ''})"


# a line about every running deck at least this often, so a long run is never silent
PROGRESS_INTERVAL = 10.0


def run_tasks(found, jobs=2, progress=None, interval=PROGRESS_INTERVAL, clock=time.monotonic):
    """Run the tasks jobs at a time and return their results by key.

    progress, where given, is called with a line as each deck starts and ends, and with a line naming every
    deck still running, its cycles and its time so far, each interval. An interrupt kills the running decks,
    starts no other and is raised again once every worker has ended.
    """
    running, lock, done, printing = {}, threading.Lock(), threading.Event(), threading.Lock()

    # one line at a time, since print writes a line and its end apart
    def say(line):
        if progress:
            with printing:
                progress(line)

    def timed(key):
        task = found[key]
        # no start line after a stop, which takes the same lock
        with spice.unless_stopped(deck_name(key, task)):
            with lock:
                running[key] = clock()
            say(f"  start {deck_name(key, task)}")
        ended = "end  "
        try:
            return task.function(*task.arguments)
        except spice.Interrupted:
            ended = "interrupted"
            raise
        finally:
            with lock:
                seconds = clock() - running.pop(key)
            say(f"  {ended} {deck_name(key, task)}: {seconds:.1f} s")

    def report():
        while not done.wait(interval):
            now = clock()
            with lock:
                lines = [f"{deck_name(key, found[key])} {now - start:.0f} s" for key, start in running.items()]
            if lines:
                say(f"  running: {', '.join(lines)}")

    # the longest runs go first, so two workers finish together
    order = sorted(found, key=lambda key: key[0] not in ("long", "noise"))
    ticker = threading.Thread(target=report, daemon=True)
    ticker.start()
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = {key: pool.submit(timed, key) for key in order}
        return {key: future.result() for key, future in futures.items()}
    except KeyboardInterrupt:
        # leaving a with block of the pool would first run every deck still queued
        spice.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        pool.shutdown(wait=True)
        done.set()
        ticker.join()


def bench(cases, folder, jobs=2, progress=None):
    """Run every behavioural measurement, jobs decks at a time, and return the figures."""
    found = tasks(cases, folder)
    if progress:
        progress(f"{len(found)} decks to run, {max(1, jobs)} at a time")
    return figures_from(cases, run_tasks(found, jobs, progress))


def _shorted(case, folder):
    figures = run_deck("coef_shorted", case, Run(), folder, ("k_shorted", "k_in_shorted"))
    return figures["k_shorted"][-1], figures["k_in_shorted"][-1]


def figures_from(cases, results):
    figures = []
    for name in COEFFICIENT_CASES:
        figures += coefficient_figures(cases[name], results[("coef", name)])

    shorted, shorted_in = results[("shorted", "paper_cp")]
    ratio = cases["paper_cp"].cs1 / cases["paper_cp"].ci
    figures.append(Figure("Cs2 shorted on one side, k", shorted, shorted_coefficient(ratio),
                          COEFFICIENT_TOLERANCE, "hand calculation"))
    figures.append(Figure("Cs2 shorted on one side, k_in", shorted_in, ratio, COEFFICIENT_TOLERANCE,
                          "hand calculation"))

    for name in POLE_CASES:
        case = cases[name]
        figures.append(Figure(f"{name} time constant", results[("tau", name)],
                              eq.time_constant(case.state(), case.gm), TAU_TOLERANCE, "CL/(beta gm)", "s"))

    for name, differential in NOISE_CASES:
        case, run = cases[name], results[("noise", name)]
        measured = run.in_band(results[("coef", name)])
        expected, share = noise_expectation(case, period() / NOISE_STEPS, differential)
        tolerance = _statistical(run.samples)
        figures.append(Figure(f"{name} in-band noise{' differential' if differential else ''}", measured,
                              expected, tolerance, "network model, held samples", "V2"))
        if name in ("paper_cp", "paper_conv"):
            calculated = 10 ** (eq.PAPER_TABLE1[case.kind][0] / 10) * share
            figures.append(Figure(f"{name} in-band noise against Table I", measured, calculated, tolerance,
                                  "Table I calculated, times the held samples' share", "V2"))

    held = results[("sampled", "sampled_rc")]
    case = cases["sampled_rc"]
    figures.append(Figure("kT/C sampled through a switch", float(np.var(held)),
                          sampled_rc_variance(case, period() / SAMPLED_STEPS), _statistical(len(held)),
                          "kT/C with held samples", "V2"))

    transient, analysis = results[("static", "design_cp")]
    figures.append(Figure("static phase 2, OTA noise: transient", transient, analysis,
                          10 ** (STATIC_TOLERANCE_DB / 10) - 1, ".noise", "V2"))

    run = results[("long", "design_cp")]
    osr = limits().osr
    coefficients = results[("coef", "design_cp")]
    k_in, charge = run.k_in(coefficients), run.in_band(coefficients)
    spectrum, bins = noise.spectrum_in_band(run.output, k_in, osr)
    figures.append(Figure("long run: output spectrum in band", spectrum, charge,
                          SIGMAS * math.sqrt(1 / bins), "charge increment", "V2"))
    figures.append(Figure("long run: output increment as if white", noise.plain_in_band(run.output, k_in, osr),
                          charge, math.inf, "charge increment (reads high)", "V2"))
    return figures


def _decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def report(figures):
    """The figures as a table; power figures in dBV, with their gap and tolerance in dB."""
    rows = [("figure", "measured", "equation", "gap", "tolerance", "against", "verdict")]
    for figure in figures:
        if figure.unit == "V2":
            measured, expected = (f"{_decibels(value):.2f} dBV" for value in (figure.measured, figure.expected))
            gap = f"{_decibels(figure.measured / figure.expected):+.2f} dB"
            tolerance = f"{_decibels(1 - figure.tolerance):+.2f}/{_decibels(1 + figure.tolerance):+.2f} dB"
        else:
            if figure.unit == "s":
                measured, expected = (f"{value * 1e9:.2f} ns" for value in (figure.measured, figure.expected))
            else:
                measured, expected = f"{figure.measured:.5f}", f"{figure.expected:.5f}"
            gap = f"{100 * figure.error:+.2f} %"
            tolerance = f"{100 * figure.tolerance:.1f} %"
        if math.isinf(figure.tolerance):
            tolerance, verdict = "none", "report figure"
        else:
            verdict = "pass" if figure.passed else "FAIL"
        rows.append((figure.name, measured, expected, gap, tolerance, figure.against, verdict))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def failures(figures):
    return [figure.name for figure in figures if not math.isinf(figure.tolerance) and not figure.passed]


def summary(figures):
    return "\n".join([
        f"Behavioural bench: fs {limits().fs / 1e6:g} MHz, OSR {limits().osr:g}, noise over {NOISE_CYCLES} "
        f"cycles with a {period() / NOISE_STEPS * 1e9:.3f} ns noise step, {LONG_CYCLES} cycles in the long run, "
        f"tolerances {SIGMAS:g} sigma",
        report(figures),
        f"{len(figures)} figures, {len(failures(figures))} outside tolerance"])


# COMMAND
def add_arguments(parser):
    benches = parser.add_subparsers(dest="bench", required=True)
    behavioural = benches.add_parser("behavioural", help="behavioural ngspice benches against the equation model")
    behavioural.add_argument("--values", default=str(VALUES), help="element values, a table a case")
    behavioural.add_argument("--folder", default="build/behavioural", help="run folders, one a deck")
    behavioural.add_argument("--jobs", type=int, default=cores(),
                             help="decks run at a time, one ngspice thread each (default the cores, %(default)s)")


def bench_cases():
    return set(COEFFICIENT_CASES) | set(POLE_CASES) | {name for name, _ in NOISE_CASES} | {"sampled_rc"}


def check_cases(cases, path):
    """The values file holds exactly the cases that the bench runs."""
    missing, unused = sorted(bench_cases() - set(cases)), sorted(set(cases) - bench_cases())
    if missing:
        raise BenchError(f"{path} has no case {', '.join(missing)}, which the bench runs")
    if unused:
        raise BenchError(f"{path}: the bench runs no case {', '.join(unused)}")


def run(arguments):
    if not 1 <= arguments.jobs <= cores():
        raise BenchError(f"--jobs {arguments.jobs}: from 1 to the {cores()} cores here, one ngspice thread each")
    cases = load_cases(arguments.values)
    check_cases(cases, arguments.values)
    # caught here rather than by the command's OSError handler, which would see it only after every deck ran
    folder = Path(arguments.folder)
    if folder.exists() and not folder.is_dir():
        raise BenchError(f"--folder {folder} is a file, not a folder")
    stamp = trace.stamp({"values": arguments.values, "limits": LIMITS})
    start = time.monotonic()
    print(trace.text(stamp), flush=True)
    figures = bench(cases, folder, arguments.jobs, lambda line: print(line, flush=True))
    print(trace.text(stamp))
    print(summary(figures))
    print(f"{time.monotonic() - start:.0f} s with {arguments.jobs} jobs")
    return 1 if failures(figures) else 0
