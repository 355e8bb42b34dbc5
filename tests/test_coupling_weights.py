"""The weights of the array's couplings against the behavioural integrator with real couplings.

Each case adds one coupling of the array, and its mirror image on the other side, to the behavioural CP
integrator, and compares the change of the full-scale coefficient with the weights of doc/cell_limits.rst.
The couplings from a middle terminal are weighed by the table of that doc, with the analysis's weights before
returned charge is counted as 0. The couplings outside the middle node are weighed by
equations.coupling_weight, which the first tests below hold to the same table.
"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from figpump import behavioural
from figpump import equations as eq
from conftest import CASES as CASE_FOLDER, require_tool

FRACTION = 0.01      # each coupling is this share of Cs1
TOLERANCE = 0.05     # of the predicted change, with a floor of FLOOR times the coupling's share
FLOOR = 0.02

# weight of a coupling from a middle terminal to a net, by where that net sits
WEIGHTS = {
    "s1top": {"vss": 1, "own_ibot": 2, "own_itop": -1, "own_s2bot": -1, "other_s1bot": 4, "other_s1top": 2,
              "other_s2top": 3, "other_s2bot": 3, "other_itop": 3, "other_ibot": 0},
    "s2top": {"vss": 1, "own_ibot": 1.5, "own_itop": -1, "own_s1bot": -0.5, "other_s1bot": 2.5,
              "other_s1top": 1.5, "other_s2top": 2, "other_s2bot": 3, "other_itop": 3, "other_ibot": 0.5},
}
SHARE = {"s1top": 4, "s2top": 2}    # a coupling's loss is its weight times Cp/(SHARE C)


def place(terminal, net):
    if net == "0":
        return "vss"
    kind, side = net.split("_")
    return ("own_" if side == terminal.split("_")[1] else "other_") + kind


def mirror(net):
    return net if net == "0" else net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def predicted(couplings):
    """Relative change of the differential coefficient: half the sum over both sides of each side's loss."""
    loss = 0.0
    for a, b in couplings:
        for terminal, net in ((a, b), (b, a)):
            kind = terminal.split("_")[0]
            if kind in WEIGHTS:
                loss += WEIGHTS[kind][place(terminal, net)] * FRACTION / SHARE[kind]
    return -loss / 2


CASES = [(terminal, net) for terminal in ("s1top_p", "s2top_p")
         for net in ("0", "ibot_p", "itop_p", "s2bot_p" if terminal == "s1top_p" else "s1bot_p", "s1bot_n",
                     "s1top_n", "s2top_n", "s2bot_n", "itop_n", "ibot_n")]

# every pair of the nets outside the middle node, on one side and across the two, and to the substrate; Ci's
# own plates are its value and are left out
STACK = ("s1bot", "s2bot", "itop", "ibot")
OUTER = ([(f"{a}_p", f"{b}_p") for index, a in enumerate(STACK) for b in STACK[index + 1:] if {a, b} != {"itop", "ibot"}]
         + [(f"{a}_p", f"{b}_n") for index, a in enumerate(STACK) for b in STACK[index:]]
         + [(f"{a}_p", "0") for a in STACK])


def couplings_of(terminal, net):
    pairs = [(terminal, net)]
    twin = (mirror(terminal), mirror(net))
    if set(twin) != set(pairs[0]):
        pairs.append(twin)
    return pairs


def coefficient(case, folder, pairs):
    lines = [f"ccouple{index} {a} {b} {{{FRACTION}*cs1}}" for index, (a, b) in enumerate(pairs)]
    text = (CASE_FOLDER / "coupling_coef.sp").read_text().replace("\nCOUPLINGS\n", "\n" + "\n".join(lines) + "\n")
    figures = behavioural.run_deck("coupling", case, behavioural.Run(), folder, ("k",), text)
    return figures["k"][-1]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    require_tool("ngspice")
    case = behavioural.load_cases()["pole_cp"]
    folder = tmp_path_factory.mktemp("coupling")
    jobs = {"none": []} | {f"{a}-{b}": couplings_of(a, b) for a, b in CASES + OUTER}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(coefficient, case, folder / name, pairs) for name, pairs in jobs.items()}
    return {name: future.result() for name, future in futures.items()}


@pytest.mark.ngspice
def test_bare_coefficient(measured):
    assert measured["none"] == pytest.approx(0.5, rel=2e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("terminal, net", CASES)
def test_weight(measured, terminal, net):
    check_change(measured, terminal, net, predicted(couplings_of(terminal, net)))


def check_change(measured, a, b, expected):
    change = measured[f"{a}-{b}"] / measured["none"] - 1
    assert change == pytest.approx(expected, abs=TOLERANCE * abs(expected) + FLOOR * FRACTION), (a, b, change)


def test_prediction_by_hand():
    # s2top_p to the n side's reference plate and its mirror: each side loses 2.5 Cp/(2C), and the
    # differential coefficient the mean of the two
    assert predicted(couplings_of("s2top_p", "s1bot_n")) == pytest.approx(-2.5 * 0.01 / 2)
    # s1top_p to s1top_n is its own mirror and counts on both sides: 2 Cp/(4C) each
    assert predicted(couplings_of("s1top_p", "s1top_n")) == pytest.approx(-(2 + 2) * 0.01 / 4 / 2)


def weight_of(pairs):
    """Relative change of k from equations.coupling_weight, the substrate named 0 as in the deck."""
    return sum(eq.coupling_weight("vss" if a == "0" else a, "vss" if b == "0" else b) * FRACTION
               for a, b in pairs)


@pytest.mark.parametrize("terminal, net", CASES)
def test_formula_gives_the_middle_node_table(terminal, net):
    pairs = couplings_of(terminal, net)
    assert weight_of(pairs) == pytest.approx(predicted(pairs), abs=1e-12)


def test_outer_weights_by_hand():
    # a coupling and its mirror image, as the fraction of Cs1 that k changes by per unit of Cp/Cs1
    pair = {("s1bot_p", "s2bot_p"): 1.5, ("s1bot_p", "itop_p"): 1.5, ("s2bot_p", "ibot_p"): -0.5,
            ("s1bot_p", "s2bot_n"): -1.5, ("s1bot_p", "itop_n"): -1.5, ("s2bot_p", "ibot_n"): 0.5,
            ("itop_p", "ibot_n"): 0.5, ("s1bot_p", "ibot_p"): 0.0, ("s2bot_p", "itop_n"): 0.0,
            ("ibot_p", "ibot_n"): 0.0, ("s2bot_p", "vss"): 0.0, ("s1bot_p", "vss"): 0.0}
    for (a, b), weight in pair.items():
        assert 2 * eq.coupling_weight(a, b) == pytest.approx(weight), (a, b)
        # the two ends in either order, and the mirror image, give the same
        assert eq.coupling_weight(b, a) == pytest.approx(eq.coupling_weight(a, b))
        assert eq.coupling_weight(mirror(a) if a != "vss" else a, mirror(b) if b != "vss" else b) == \
            pytest.approx(eq.coupling_weight(a, b))


@pytest.mark.parametrize("a, b, why", [("itop_p", "ibot_p", "plates of one capacitor"),
                                        ("s1top_n", "s1bot_n", "plates of one capacitor"),
                                        ("s3bot_p", "vss", "not a net of cp_caparray"),
                                        ("s1bot_x", "vss", "not a net of cp_caparray"),
                                        ("", "vss", "not a net of cp_caparray"),
                                        ("ibot_p", "ibot_p", "coupled to itself")])
def test_outer_weight_refuses_a_wrong_pair(a, b, why):
    with pytest.raises(eq.ModelError, match=why):
        eq.coupling_weight(a, b)


@pytest.mark.ngspice
@pytest.mark.parametrize("a, b", OUTER)
def test_outer_weight(measured, a, b):
    check_change(measured, a, b, weight_of(couplings_of(a, b)))


def test_same_capacitor():
    assert eq.same_capacitor("s2top_n", "s2bot_n") and eq.same_capacitor("ibot_p", "itop_p")
    assert not eq.same_capacitor("s2top_p", "s2bot_n") and not eq.same_capacitor("itop_p", "vss")
