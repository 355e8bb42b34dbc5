"""The weights of the middle-node figures against the behavioural integrator with real couplings.

Each case adds one coupling from a middle terminal, and its mirror image on the other side, to the behavioural
CP integrator, and compares the change of the full-scale coefficient with the weights of doc/cell_limits.rst.
The weights here are the analysis's, before returned charge is counted as 0.
"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from figpump import behavioural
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
    jobs = {"none": []} | {f"{terminal}-{net}": couplings_of(terminal, net) for terminal, net in CASES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(coefficient, case, folder / name, pairs) for name, pairs in jobs.items()}
    return {name: future.result() for name, future in futures.items()}


@pytest.mark.ngspice
def test_bare_coefficient(measured):
    assert measured["none"] == pytest.approx(0.5, rel=2e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("terminal, net", CASES)
def test_weight(measured, terminal, net):
    pairs = couplings_of(terminal, net)
    change = measured[f"{terminal}-{net}"] / measured["none"] - 1
    expected = predicted(pairs)
    assert change == pytest.approx(expected, abs=TOLERANCE * abs(expected) + FLOOR * FRACTION), (pairs, change)


def test_prediction_by_hand():
    # s2top_p to the n side's reference plate and its mirror: each side loses 2.5 Cp/(2C), and the
    # differential coefficient the mean of the two
    assert predicted(couplings_of("s2top_p", "s1bot_n")) == pytest.approx(-2.5 * 0.01 / 2)
    # s1top_p to s1top_n is its own mirror and counts on both sides: 2 Cp/(4C) each
    assert predicted(couplings_of("s1top_p", "s1top_n")) == pytest.approx(-(2 + 2) * 0.01 / 4 / 2)
