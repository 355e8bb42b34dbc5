"""Equation model of the charge-pump (CP) and conventional switched-capacitor integrators."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm, null_space, solve_continuous_lyapunov, solve_discrete_lyapunov

BOLTZMANN = 1.380649e-23
KINDS = ("cp", "conv")

# the DAC level is applied doubled at the bottom of the CP stack (2 Vr), once in the conventional integrator
REFERENCE_WEIGHT = {"cp": 2.0, "conv": 1.0}


class ModelError(ValueError):
    pass


def _value(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a number")
    if value < 0 or (value == 0 and not zero):
        raise ModelError(f"{name} = {value:g} must be {'at least 0' if zero else 'above 0'}")
    return float(value)


def _kind(kind):
    if kind not in KINDS:
        raise ModelError(f"integrator kind {kind!r} is not one of {', '.join(KINDS)}")
    return kind


# COEFFICIENT
def coefficient(kind, cs, ci):
    """k = Cs/(2 Ci) for the CP integrator (equation (1)), Cs/Ci for the conventional one."""
    cs, ci = _value("Cs", cs), _value("Ci", ci)
    return cs / (2 * ci) if _kind(kind) == "cp" else cs / ci


def passive_gain(c, ca, cb):
    """alpha1 (input path) and alpha2 (DAC path) of a stack of two equal capacitors C.

    Ca sits on the top plate of Cs1, at vcm in phase 1, and Cb on the top plate of Cs2, charged to the input.
    Both are on the middle node in phase 2 (Section V-B, Fig. 7).
    """
    c, ca, cb = _value("C", c), _value("Ca", ca, zero=True), _value("Cb", cb, zero=True)
    total = 2 * c + ca + cb
    return (2 * c + ca) / total, 2 * c / total


def full_scale_coefficient(c, ci, ca, cb):
    """k on the full-scale step, input at +vfs against the opposite reference."""
    alpha1, alpha2 = passive_gain(c, ca, cb)
    return c / _value("Ci", ci) * (alpha1 + alpha2) / 2


# COUPLINGS OF THE ARRAY
# step of each net of the p side from the end of phase 1 to the end of phase 2 on the full-scale step, in vfs;
# the n side steps the other way (doc/cell_limits.rst, Weights of the couplings)
ARRAY_STEP = {"s1bot": -1.5, "s1top": -0.5, "s2top": -1.0, "s2bot": 0.0, "itop": 0.0, "ibot": 0.5}
# share of a charge on the net that reaches Ci in phase 2: all of it on the virtual ground (s2bot joins itop),
# half on the floating middle node, none on a driven net
ARRAY_SHARE = {"s1bot": 0.0, "s1top": 0.5, "s2top": 0.5, "s2bot": 1.0, "itop": 1.0, "ibot": 0.0}
OWN_CAPACITOR = {"s1top": "s1bot", "s1bot": "s1top", "s2top": "s2bot", "s2bot": "s2top", "itop": "ibot",
                 "ibot": "itop"}


def _array_net(name):
    if name == "vss":
        return None, None
    kind, _, side = name.partition("_")
    if kind not in ARRAY_STEP or side not in ("p", "n"):
        raise ModelError(f"{name!r} is not a net of cp_caparray")
    return kind, side


def same_capacitor(a, b):
    """True when nets a and b of cp_caparray are the two plates of one capacitor."""
    (kind_a, side_a), (kind_b, side_b) = _array_net(a), _array_net(b)
    return side_a is not None and side_a == side_b and OWN_CAPACITOR[kind_a] == kind_b


def coupling_weight(a, b):
    """Change of the differential full-scale k, relative to k, per Cp/C of one coupling Cp between two nets of
    cp_caparray (its port names, vss for the substrate), with C = Cs1 = Cs2.

    In phase 2 each plate of the coupling holds Cp times the step across it more charge than in phase 1. The
    node of that plate gives the charge up: into Ci from the virtual ground, half into Ci from the middle node,
    and from the source on a driven net. A charge that reaches the p side's Ci raises its output step, which is
    C/Ci times vfs, and one on the n side lowers the n side's. The mirror image of a coupling, on the other
    side, changes k by as much again.
    """
    (kind_a, side_a), (kind_b, side_b) = _array_net(a), _array_net(b)
    if same_capacitor(a, b):
        raise ModelError(f"{a} and {b} are the plates of one capacitor, which counts in its value")
    if a == b:
        raise ModelError(f"{a} is coupled to itself")

    def step(kind, side):
        return 0.0 if kind is None else ARRAY_STEP[kind] * (1 if side == "p" else -1)

    change = 0.0
    for (kind, side), (other_kind, other_side) in (((kind_a, side_a), (kind_b, side_b)),
                                                   ((kind_b, side_b), (kind_a, side_a))):
        if kind is not None:
            charge = step(kind, side) - step(other_kind, other_side)
            change += ARRAY_SHARE[kind] * charge * (1 if side == "p" else -1)
    return change / 2


# PHASE-2 LOADING
@dataclass(frozen=True)
class Loads:
    """Capacitances beside the integrating capacitors, per side, in farads."""
    cin: float = 0.0    # input pair gate
    cwire: float = 0.0  # virtual-ground wiring and the closed last switch
    cload: float = 0.0
    ccmfb: float = 0.0  # CMFB capacitors on the output in phase 2
    cout: float = 0.0   # OTA output node
    plate: float = 0.0  # MiM bottom plate to substrate, as a fraction of the capacitor

    def __post_init__(self):
        for name in ("cin", "cwire", "cload", "ccmfb", "cout", "plate"):
            _value(name, getattr(self, name), zero=True)


@dataclass(frozen=True)
class Phase2:
    kind: str
    cs: float
    ci: float
    stack: float  # sampling capacitance seen from the virtual ground
    cvg: float    # everything on the virtual ground but Ci
    cext: float   # everything on the output but Ci
    divider: float = 1.0  # share of a driven-plate step that reaches the stack, below 1 with a middle-node load

    @property
    def beta(self):
        return self.ci / (self.ci + self.cvg)

    @property
    def cl(self):
        return self.cext + self.ci * self.cvg / (self.ci + self.cvg)

    @property
    def cl_over_beta(self):
        return self.cl / self.beta


def phase2(kind, cs, ci, loads=Loads(), cmid=0.0):
    """Feedback factor and load of the integration phase, equations (3) and (4) with the loads added.

    The CP stack is Cs1 = Cs2 = Cs/2 in series, with cmid on the middle node. Its Cs2 bottom plate goes to the
    virtual ground, while the conventional Cs turns its top plate there. Ci turns its bottom plate to the
    output.
    """
    cs, ci, cmid = _value("Cs", cs), _value("Ci", ci), _value("middle-node capacitance", cmid, zero=True)
    cext = loads.cload + loads.ccmfb + loads.cout + loads.plate * ci
    if _kind(kind) == "conv":
        return Phase2(kind, cs, ci, cs, cs + loads.cin + loads.cwire, cext)
    half = cs / 2
    stack = half * (half + cmid) / (cs + cmid)
    cvg = stack + loads.cin + loads.cwire + loads.plate * half
    return Phase2(kind, cs, ci, stack, cvg, cext, half / (half + cmid))


def required_gm(w3db, state):
    """Equation (2): gm = w(-3dB) CL/beta."""
    return _value("w(-3dB)", w3db) * state.cl_over_beta


def time_constant(state, gm):
    return state.cl_over_beta / _value("gm", gm)


# NOISE, EQUATIONS (6) TO (11)
@dataclass(frozen=True)
class Noise:
    """Input-referred mean-square noise of one side over the whole Nyquist band, V2, in its three parts."""
    sampled: float
    switches: float
    ota: float

    @property
    def total(self):
        return self.sampled + self.switches + self.ota

    def in_band(self, osr):
        return self.total / _value("OSR", osr)

    def dbv(self, osr):
        return 10 * math.log10(self.in_band(osr))


def noise_charges(kind, cs, ron, gm, temp):
    """Mean-square charge added to Ci per cycle by the sampling, the phase-2 switches and the OTA.

    Equations (6) to (8) for the CP integrator, with 3 Ron in phase 2, and the same form with Cs and 2 Ron for
    the conventional one. The OTA has 16kT/(3 gm) at its input and a large output resistance.
    """
    cs, ron, gm, temp = _value("Cs", cs), _value("Ron", ron), _value("gm", gm), _value("T", temp)
    if _kind(kind) == "cp":
        charge, series = BOLTZMANN * temp * cs / 4, 3 * ron * gm
    else:
        charge, series = BOLTZMANN * temp * cs, 2 * ron * gm
    return charge, charge / (1 + 1 / series), charge * (4 / 3) / (1 + series)


def closed_form_noise(kind, cs, ci, ron, gm, temp):
    """Equations (9) to (11): the charges as a voltage on Ci, referred to the input through k."""
    k = coefficient(kind, cs, ci)
    scale = 1 / (_value("Ci", ci) ** 2 * k ** 2)
    return Noise(*(charge * scale for charge in noise_charges(kind, cs, ron, gm, temp)))


# SWITCHED NETWORK
# Each phase is a linear RC network with the OTA as a transconductance. Nodes joined only by switches form
# islands whose charge the phase conserves. A phase is taken as long against its time constants, so it
# ends settled, plus a stationary fluctuation that a Lyapunov equation gives.
GROUND = "0"

# a node with no capacitance to ground makes the capacitance matrix singular; this floor moves the
# paper's cases by less than 0.001 dB
FLOOR = 1e-5


@dataclass(frozen=True)
class Phase:
    nodes: tuple
    capacitors: tuple       # (node, node, farads); GROUND is ground
    switches: tuple         # (node, node or source, ohms)
    ota: tuple = None       # (input, output, gm, rout or None, one-sided input noise V2/Hz)


def _matrices(phase, floor=False):
    index = {node: i for i, node in enumerate(phase.nodes)}
    size = len(index)
    cap, cond = np.zeros((size, size)), np.zeros((size, size))

    def stamp(matrix, a, b, value):
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += value
                if y in index:
                    matrix[index[x], index[y]] -= value

    for a, b, farads in phase.capacitors:
        stamp(cap, a, b, farads)
    if floor:
        cap += np.eye(size) * FLOOR * max(farads for _, _, farads in phase.capacitors)
    for a, b, ohms in phase.switches:
        stamp(cond, a, b, 1 / ohms)
    if phase.ota:
        node_in, node_out, gm, rout, _ = phase.ota
        cond[index[node_out], index[node_in]] += gm
        if rout:
            cond[index[node_out], index[node_out]] += 1 / rout
    return index, cap, cond


def _islands(phase):
    group = {node: node for node in phase.nodes}

    def root(node):
        while group[node] != node:
            node = group[node]
        return node

    for a, b, _ in phase.switches:
        if a in group and b in group:
            group[root(a)] = root(b)
    driven = {root(a) for a, b, _ in phase.switches if a in group and b not in group}
    driven |= {root(b) for a, b, _ in phase.switches if b in group and a not in group}
    if phase.ota:
        driven.add(root(phase.ota[1]))
    islands = {}
    for node in phase.nodes:
        if root(node) not in driven:
            islands.setdefault(root(node), []).append(node)
    return list(islands.values())


def _island_matrix(phase, index, cap):
    islands = _islands(phase)
    members = np.zeros((len(index), len(islands)))
    for column, island in enumerate(islands):
        for node in island:
            members[index[node], column] = 1
    return islands, members.T @ cap


def settle(phase, charges, sources):
    """Node voltages at the end of a phase, from the charge of each island and the source values."""
    index, cap, cond = _matrices(phase)
    islands, charge_rows = _island_matrix(phase, index, cap)
    matrix, right = cond.copy(), np.zeros(len(index))
    for a, b, ohms in phase.switches:
        for node, source in ((a, b), (b, a)):
            if node in index and source not in index and source != GROUND:
                right[index[node]] += sources.get(source, 0.0) / ohms
    for row, island in enumerate(islands):
        replaced = index[island[0]]
        matrix[replaced], right[replaced] = charge_rows[row], charges[row]
    return np.linalg.solve(matrix, right)


def island_charges(phase, voltages):
    """Charge of each island of a phase for node voltages given by name."""
    index, cap, _ = _matrices(phase)
    islands, charge_rows = _island_matrix(phase, index, cap)
    vector = np.array([voltages.get(node, 0.0) for node in phase.nodes])
    return charge_rows @ vector


def fluctuation(phase, temp, part, step=None, offset=0.0):
    """Stationary covariance of the node voltages from the switches ('switches') or the OTA ('ota').

    With a step, each source is a Gaussian sample held for that step, as ngspice's trrandom makes it, and the
    covariance is taken an offset after a new sample.
    """
    index, cap, cond = _matrices(phase, floor=True)
    islands, charge_rows = _island_matrix(phase, index, cap)
    size = len(index)
    columns, intensities = [], []
    if part == "switches":
        for a, b, ohms in phase.switches:
            column = np.zeros(size)
            for node, sign in ((a, 1), (b, -1)):
                if node in index:
                    column[index[node]] = sign / ohms
            columns.append(column)
            intensities.append(2 * BOLTZMANN * temp * ohms)  # two-sided 4kTR
    elif part == "ota":
        if phase.ota:
            node_in, node_out, gm, _, psd = phase.ota
            column = np.zeros(size)
            column[index[node_out]] = -gm
            columns.append(column)
            intensities.append(psd / 2)
    else:
        raise ModelError(f"noise part {part!r} is not 'switches' or 'ota'")
    if not columns:
        return np.zeros((size, size))

    # the islands' charges are not moved by noise, so the fluctuation lives where they are zero
    system = -np.linalg.solve(cap, cond)
    basis = null_space(charge_rows) if islands else np.eye(size)
    left = np.linalg.pinv(basis)
    reduced = left @ system @ basis
    inputs = left @ np.linalg.solve(cap, np.array(columns).T)
    if step is None:
        drive = inputs @ np.diag(intensities) @ inputs.T
        return basis @ solve_continuous_lyapunov(reduced, -drive) @ basis.T
    step = _value("noise step", step)
    offset = _value("noise offset", offset, zero=True)
    covariance = _sampled_covariance(reduced, inputs, np.array(intensities), step, offset)
    return basis @ covariance @ basis.T


def _sampled_covariance(system, inputs, intensities, step, offset):
    """Covariance of x' = A x + B w at a time offset after a sample, w held between independent samples.

    Over one step x(k+1) = Phi x(k) + G w(k), with Phi and G from one matrix exponential. The samples of a
    source of two-sided density S have the variance S/step.
    """
    states, sources = inputs.shape
    noise = np.diag(intensities / step)

    def propagate(time):
        block = np.zeros((states + sources, states + sources))
        block[:states, :states] = system * time
        block[:states, states:] = inputs * time
        exponential = expm(block)
        return exponential[:states, :states], exponential[:states, states:]

    phi, held = propagate(step)
    sampled = solve_discrete_lyapunov(phi, held @ noise @ held.T)
    if not offset:
        return sampled
    phi, held = propagate(offset)
    return phi @ sampled @ phi.T + held @ noise @ held.T


def charge_weights(phase, node):
    """Vector w such that w . V is the charge on the plates at one node."""
    index = {name: i for i, name in enumerate(phase.nodes)}
    weights = np.zeros(len(index))
    for a, b, farads in phase.capacitors:
        for near, far in ((a, b), (b, a)):
            if near == node:
                weights[index[near]] += farads
                if far in index:
                    weights[index[far]] -= farads
    return weights


@dataclass(frozen=True)
class Circuit:
    """Both phases of one side, and the node whose switch delivers the charge to the virtual ground."""
    kind: str
    sampling: Phase
    integrating: Phase
    delivers: str
    ci: float


@dataclass(frozen=True)
class SwitchedResult:
    noise: Noise
    gain_in: float   # charge into Ci per volt of input
    gain_ref: float  # charge into Ci per volt at the reference terminal, negative
    ci: float
    kind: str

    @property
    def k_in(self):
        return self.gain_in / self.ci

    @property
    def k_dac(self):
        return -self.gain_ref * REFERENCE_WEIGHT[self.kind] / self.ci

    @property
    def k(self):
        return (self.k_in + self.k_dac) / 2


def circuit(kind, cs1, ci, ron, gm, temp, cs2=None, rout=None, psd=None, parasitic=None):
    """One side of the CP (Fig. 1) or the conventional integrator, with a capacitance to ground at any node.

    CP nodes: s1bot, s1top, s2top, s2bot, vg, out. Conventional nodes: sbot, stop, vg, out. For the
    conventional integrator cs1 is Cs.
    """
    cs1, ci = _value("Cs1" if _kind(kind) == "cp" else "Cs", cs1), _value("Ci", ci)
    ron, gm, temp = _value("Ron", ron), _value("gm", gm), _value("T", temp)
    psd = 16 * BOLTZMANN * temp / (3 * gm) if psd is None else _value("OTA noise", psd, zero=True)
    rout = None if rout is None else _value("Rout", rout)
    parasitic = dict(parasitic or {})
    if kind == "cp":
        cs2 = cs1 if cs2 is None else _value("Cs2", cs2)
        plates = ("s1bot", "s1top", cs1), ("s2top", "s2bot", cs2)
        sampling_switches = (("s1bot", "vin", ron), ("s2top", "vin", ron), ("s1top", "vcm", ron),
                             ("s2bot", "vcm", ron))
        integrating_switches = ("s1bot", "ref", ron), ("s1top", "s2top", ron), ("s2bot", "vg", ron)
        delivers = "s2bot"
    else:
        plates = (("sbot", "stop", cs1),)
        sampling_switches = ("sbot", "vin", ron), ("stop", "vcm", ron)
        integrating_switches = ("sbot", "ref", ron), ("stop", "vg", ron)
        delivers = "stop"
    sampled_nodes = tuple(node for a, b, _ in plates for node in (a, b))
    nodes = sampled_nodes + ("vg", "out")
    unknown = sorted(set(parasitic) - set(nodes))
    if unknown:
        raise ModelError(f"no node {', '.join(unknown)} in the {kind} integrator")
    grounded = tuple((node, GROUND, _value(f"parasitic at {node}", farads, zero=True))
                     for node, farads in parasitic.items() if farads)
    sampling = Phase(sampled_nodes, plates + tuple(c for c in grounded if c[0] in sampled_nodes),
                     sampling_switches)
    integrating = Phase(nodes, plates + (("vg", "out", ci),) + grounded, integrating_switches,
                        ("vg", "out", gm, rout, psd))
    return Circuit(kind, sampling, integrating, delivers, ci)


def switched_noise(circuit_, temp, noise_step=None, offsets=(0.0, 0.0)):
    """Noise and gains of one side from the charge it delivers per cycle.

    The charge that leaves the delivering node in phase 2 enters the virtual-ground node, whose charge is held
    through phase 1. Its per-cycle increment is white, because each phase erases the fluctuation of the one
    before. Phase 1 adds its stationary fluctuation, carried into phase 2 through the islands' charges, and
    phase 2 adds its own. A noise step holds each source for that step, as the behavioural bench does, and the
    offsets place the ends of phase 1 and phase 2 after a new sample.
    """
    temp = _value("T", temp)
    sampling, integrating = circuit_.sampling, circuit_.integrating
    weights = charge_weights(integrating, circuit_.delivers)

    def delivered(start, sources):
        after = settle(integrating, island_charges(integrating, start), sources)
        before = np.array([start.get(node, 0.0) for node in integrating.nodes])
        return weights @ (after - before)

    # SIGNAL
    def step(vin, ref):
        sampled = dict(zip(sampling.nodes, settle(sampling, [], {"vin": vin})))
        return delivered(sampled, {"ref": ref})

    gain_in, gain_ref = step(1.0, 0.0), step(0.0, 1.0)

    # PHASE 1, CARRIED OVER
    sensitivity = np.array([delivered({node: 1.0}, {}) for node in sampling.nodes])
    sampled = sensitivity @ fluctuation(sampling, temp, "switches", noise_step, offsets[0]) @ sensitivity

    # PHASE 2
    parts = [weights @ fluctuation(integrating, temp, part, noise_step, offsets[1]) @ weights
             for part in ("switches", "ota")]

    scale = 1 / gain_in ** 2
    return SwitchedResult(Noise(sampled * scale, parts[0] * scale, parts[1] * scale), gain_in, gain_ref,
                          circuit_.ci, circuit_.kind)


# PAPER'S CASES
PAPER_CS = 8e-12
PAPER_RON = 200.0
PAPER_TEMP = 300.0
PAPER_OSR = 128
PAPER_GM = {"cp": 2e-3, "conv": 8e-3}
PAPER_TABLE1 = {"cp": (-110.5, -110.6), "conv": (-110.6, -110.7)}  # calculated, simulated, dBV
PAPER_TABLE2 = {0.0: -110.3, 0.01: -110.1, 0.05: -109.7, 0.10: -109.1, 0.20: -108.2}
PAPER_TABLE2_GM = 0.5e-3
PAPER_TABLE2_ROUT = 2e6
PAPER_SWITCH_PARASITIC = 20e-15


def paper_ci(kind, cs=PAPER_CS, k=0.5):
    return cs / (2 * k) if kind == "cp" else cs / k


def table1():
    rows = []
    for kind in KINDS:
        ci = paper_ci(kind)
        equation = closed_form_noise(kind, PAPER_CS, ci, PAPER_RON, PAPER_GM[kind], PAPER_TEMP)
        cs1 = PAPER_CS / 2 if kind == "cp" else PAPER_CS
        network = switched_noise(circuit(kind, cs1, ci, PAPER_RON, PAPER_GM[kind], PAPER_TEMP), PAPER_TEMP)
        rows.append({
            "kind": kind,
            "equation_dbv": equation.dbv(PAPER_OSR),
            "network_dbv": network.noise.dbv(PAPER_OSR),
            "paper_calc_dbv": PAPER_TABLE1[kind][0],
            "paper_sim_dbv": PAPER_TABLE1[kind][1],
            "parts_dbv": {name: 10 * math.log10(getattr(equation, name) / PAPER_OSR)
                          for name in ("sampled", "switches", "ota")},
        })
    return rows


def table2_parasitic(fraction, c=PAPER_CS / 2, switch=PAPER_SWITCH_PARASITIC):
    """Section V-A: bottom plates at the fraction of C, top plates at a quarter of it, and each switch
    terminal with its own parasitic. Two switches meet at each plate node and one at the virtual ground."""
    bottom, top = fraction * c, fraction * c / 4
    return {"s1bot": bottom + 2 * switch, "s1top": top + 2 * switch, "s2top": top + 2 * switch,
            "s2bot": bottom + 2 * switch, "vg": switch}


def table2():
    rows = []
    for fraction, paper in PAPER_TABLE2.items():
        # the paper's value without parasitics comes from a run with none at all, switches included
        parasitic = table2_parasitic(fraction, switch=PAPER_SWITCH_PARASITIC if fraction else 0.0)
        result = switched_noise(circuit("cp", PAPER_CS / 2, paper_ci("cp"), PAPER_RON, PAPER_TABLE2_GM,
                                        PAPER_TEMP, rout=PAPER_TABLE2_ROUT, parasitic=parasitic), PAPER_TEMP)
        rows.append({"bottom_plate_pct": 100 * fraction, "network_dbv": result.noise.dbv(PAPER_OSR),
                     "paper_dbv": paper, "k_in": result.k_in, "k": result.k})
    return rows


# SETTLING BUDGET
@dataclass(frozen=True)
class Clocking:
    fs: float
    nonoverlap: float = 5e-9  # at each end of the half period
    p2d_delay: float = 2e-9   # from p2 to p2d, when the reference joins

    @property
    def half_period(self):
        return 1 / (2 * _value("fs", self.fs))

    @property
    def window(self):
        """From the rising edge of p2d to the falling edge of p2."""
        window = self.half_period - 2 * self.nonoverlap - self.p2d_delay
        if window <= 0:
            raise ModelError(f"no settling window is left at fs = {self.fs:g} Hz")
        return window


@dataclass(frozen=True)
class Settling:
    bottom_step: float  # step of the driven plate at p2d, full scale
    kick: float         # virtual-ground step at p2d, same sense as bottom_step
    wrong_way: float    # output step at p2d, same sense as the kick
    final: float        # settled output step, opposite sense
    slew: float         # distance the output travels
    charge: float       # slew times CL; the part carried at the full slew current is (slew - linear) CL
    linear: float       # error at which slewing ends
    error: float        # allowed error at the end of the window
    gm: float
    slew_current: float
    tau: float
    t_slew: float
    t_linear: float


def settling_budget(state, vfs, target, window, slew_ratio):
    """gm and slew current that settle a full-scale step to the target within the window.

    At p2d the driven plate steps by 2 vfs in the CP integrator (p2 has already joined the middle node, which
    doubles the sampled input at the floating bottom of Cs1) and by vfs in the conventional one. The output
    first follows the virtual ground through Ci, then slews with I = slew_ratio gm until its error is
    slew_ratio/beta, and settles exponentially from there. The OTA is taken as a hard current limit. A pair
    with a tanh law leaves slewing more gently and ends with more error at the same gm.
    """
    vfs, target = _value("vfs", vfs), _value("settling target", target)
    window, slew_ratio = _value("window", window), _value("slew ratio", slew_ratio)
    bottom = 2 * vfs if state.kind == "cp" else vfs
    series_out = state.ci * state.cext / (state.ci + state.cext)
    kick = bottom * state.divider * state.stack / (state.cvg + series_out)
    wrong_way = kick * state.ci / (state.ci + state.cext)
    final = bottom * state.divider * state.stack / state.ci
    slew = final + wrong_way
    error = target * final
    linear = slew_ratio / state.beta
    if slew > linear:
        seconds_siemens = state.cl * ((slew - linear) / slew_ratio + math.log(linear / error) / state.beta)
    else:
        seconds_siemens = state.cl * math.log(slew / error) / state.beta
    gm = seconds_siemens / window
    tau = time_constant(state, gm)
    t_slew = max(slew - linear, 0.0) * state.cl / (slew_ratio * gm)
    return Settling(bottom, kick, wrong_way, final, slew, slew * state.cl, linear, error, gm, slew_ratio * gm,
                    tau, t_slew, window - t_slew)


def ota_supply(slew_current, bias):
    """Supply current of the folded cascode: each folding source carries the whole tail, twice the slew
    current of one side, and the bias branches and the reference current add their own."""
    return 4 * _value("slew current", slew_current) + _value("bias current", bias, zero=True)


def settled_switches(target, window):
    """Longest switch time constant that settles to the target within the window, which the noise model
    takes as settled."""
    return _value("window", window) / math.log(1 / _value("settling target", target))


# DESIGN POINT
@dataclass
class Design:
    """One side of an integrator with its loads, switch resistance and OTA bias ratio."""
    kind: str
    cs: float
    ci: float
    loads: Loads
    ron: float
    slew_ratio: float
    cmid: dict = field(default_factory=dict)  # extra capacitance on s1top and s2top, CP only

    def state(self):
        return phase2(self.kind, self.cs, self.ci, self.loads, sum(self.cmid.values()))

    @property
    def switch_tau(self):
        """Longest time constant of the switches: 2 Ron Cs1 in phase 1 of the CP integrator (3 Ron Cs1/2 in
        phase 2), 2 Ron Cs in both phases of the conventional one."""
        return self.ron * self.cs * (1 if self.kind == "cp" else 2)

    def circuit(self, gm, temp):
        loads = self.loads
        out = loads.cload + loads.ccmfb + loads.cout + loads.plate * self.ci
        parasitic = {"vg": loads.cin + loads.cwire, "out": out}
        if self.kind == "cp":
            half = self.cs / 2
            parasitic.update({"s1bot": loads.plate * half, "s2bot": loads.plate * half,
                              "s1top": self.cmid.get("s1top", 0.0), "s2top": self.cmid.get("s2top", 0.0)})
            return circuit("cp", half, self.ci, self.ron, gm, temp, parasitic=parasitic)
        parasitic["sbot"] = loads.plate * self.cs
        return circuit("conv", self.cs, self.ci, self.ron, gm, temp, parasitic=parasitic)


def smallest_cs(noise_max, osr, temp, factor=7 / 3):
    """Smallest Cs per side for a differential in-band noise, equation (10) or (11) with their largest factor.

    Both integrators have kT/Cs times 1 + 1/(1 + 1/x) + (4/3)/(1 + x), which lies between 2 and 7/3.
    """
    noise_max, osr, temp = _value("noise limit", noise_max), _value("OSR", osr), _value("T", temp)
    return 2 * BOLTZMANN * temp * factor / (osr * noise_max ** 2)


def evaluate(design, spec_, target, clocking):
    """Loading, settling and noise of a design against a specification."""
    state = design.state()
    settling = settling_budget(state, spec_.vfs, target, clocking.window, design.slew_ratio)
    result = switched_noise(design.circuit(settling.gm, spec_.temp), spec_.temp)
    differential = 2 * result.noise.in_band(spec_.osr)
    return state, settling, result, differential


def equal_noise_conventional(cp_design, spec_, target, clocking, k=0.5):
    """The conventional integrator with the CP design's noise: its Cs by bisection, Ci = Cs/k."""
    _, _, _, goal = evaluate(cp_design, spec_, target, clocking)

    def conventional(cs):
        return Design("conv", cs, cs / k, cp_design.loads, cp_design.ron, cp_design.slew_ratio)

    low, high = cp_design.cs / 50, cp_design.cs * 50
    if evaluate(conventional(high), spec_, target, clocking)[3] > goal:
        raise ModelError("no conventional Cs up to 50 times the CP's reaches its noise")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if evaluate(conventional(middle), spec_, target, clocking)[3] > goal:
            low = middle
        else:
            high = middle
    return conventional(high)
