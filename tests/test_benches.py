"""The cell benches on stand-in cells whose every capacitance and resistance is known.

ngspice's echo gives six digits, so values agree to 1e-5.
"""

import re

import pytest

from figpump import equations as eq
from figpump import spice
from conftest import bench_with, require_tool


def caparray_on(root, stand_in, folder, expect):
    require_tool("ngspice")
    return spice.run(bench_with(root, "caparray_ac.sp", stand_in), folder, "caparray", expect=expect)


@pytest.fixture
def caparray(root, cases, tmp_path):
    return caparray_on(root, cases / "caparray_known.spice", tmp_path, ["ratio", "mids1_parasitic_pct"])


@pytest.mark.ngspice
def test_caparray_capacitors(caparray):
    assert caparray["cs1_ff"] == pytest.approx([70, 72], rel=1e-5)
    assert caparray["cs2_ff"] == pytest.approx([72, 70], rel=1e-5)
    assert caparray["ci_ff"] == pytest.approx([143, 141], rel=1e-5)


@pytest.mark.ngspice
def test_caparray_ratio_both_ways(caparray):
    assert caparray["ratio"] == pytest.approx([143 / 142, 141 / 142], rel=1e-5)


@pytest.mark.ngspice
def test_caparray_mismatch_is_unsigned(caparray):
    # Cs1 is the smaller on p and the larger on n
    assert caparray["split_mismatch_pct"] == pytest.approx([200 * 2 / 142] * 2, rel=1e-5)


@pytest.mark.ngspice
def test_caparray_middle_parasitics(caparray):
    # the 0.2 fF between the two middle terminals of p is left out, being one node in phase 2
    assert caparray["mids1_parasitic_pct"] == pytest.approx([100 * 0.7 / 70, 100 * 1.44 / 72], rel=1e-5)
    # s2top_p: 0.35 fF to its own output plate counts 1.5 times, 0.14 fF to its own reference plate returns
    # charge and counts 0, and 0.36 fF to the other s2top counts twice
    assert caparray["mids2_parasitic_pct"] == pytest.approx(
        [100 * (1.5 * 0.35 + 0 * 0.14 + 2 * 0.36) / 70, 100 * (0.36 + 2 * 0.36) / 72], rel=1e-5)
    assert caparray["mids2_unweighted_pct"] == pytest.approx([100 * 0.85 / 70, 100 * 0.72 / 72], rel=1e-5)
    assert caparray["s2top_p_to_ibot_p_pct"] == pytest.approx([100 * 0.35 / 70], rel=1e-5)


@pytest.fixture
def weighted(root, cases, tmp_path):
    return caparray_on(root, cases / "caparray_weighted.spice", tmp_path,
                       ["mids1_parasitic_pct", "mids2_parasitic_pct"])


# Sums by hand, in fF, coupling by coupling with the weight of the table in doc/cell_limits.rst, in the order
# vss, own output plate, own virtual ground, own other plate, other reference plate, other s1top, other s2top,
# other Cs2 bottom plate, other virtual ground, other output plate.
S1TOP_P = 0.5 * 1 + 0.2 * 2 + 0.3 * 0 + 0.1 * 0 + 0.05 * 4 + 0.07 * 2 + 0.04 * 3 + 0.06 * 3 + 0.08 * 3 + 0.09 * 0
S2TOP_P = 0.3 * 1 + 0.12 * 1.5 + 0.2 * 0 + 0.11 * 0 + 0.03 * 2.5 + 0.03 * 1.5 + 0.02 * 2 + 0.05 * 3 + 0.04 * 3 + 0.06 * 0.5
S1TOP_N = 0.6 * 1 + 0.1 * 2 + 0.35 * 0 + 0.15 * 0 + 0.02 * 4 + 0.07 * 2 + 0.03 * 3 + 0.07 * 3 + 0.01 * 3 + 0.05 * 0
S2TOP_N = 0.35 * 1 + 0.15 * 1.5 + 0.1 * 0 + 0.2 * 0 + 0.04 * 2.5 + 0.04 * 1.5 + 0.02 * 2 + 0.02 * 3 + 0.06 * 3 + 0.03 * 0.5


def test_weighted_sums_by_hand():
    assert (S1TOP_P, S2TOP_P, S1TOP_N, S2TOP_N) == pytest.approx((1.78, 0.94, 1.35, 1.03))


@pytest.mark.ngspice
def test_middle_node_weights(weighted):
    # each side over its own Cs1: 180 fF on p and 182 fF on n; the worse side is p for s1top and n for s2top,
    # so a bench that read one side only, or swapped them, misses one of the two rows
    assert S1TOP_P / 180 > S1TOP_N / 182 and S2TOP_N / 182 > S2TOP_P / 180
    assert weighted["cs1_ff"] == pytest.approx([180, 182], rel=1e-5)
    assert weighted["mids1_parasitic_pct"] == pytest.approx([100 * S1TOP_P / 180, 100 * S1TOP_N / 182], rel=1e-5)
    assert weighted["mids2_parasitic_pct"] == pytest.approx([100 * S2TOP_P / 180, 100 * S2TOP_N / 182], rel=1e-5)


# The outer figure by hand, in fF: weight 1.5 on the side's s2bot and itop from its s1bot, -1.5 to the other
# side's, -0.5 from its ibot to its s2bot, 0.5 to the other side's s2bot and itop; the row takes magnitudes
OUTER_P = 1.5 * (0.4 + 0.1 + 0.07 + 0.03) + 0.5 * (0.3 + 0.08 + 0.09)
OUTER_N = 1.5 * (0.2 + 0.05 + 0.02 + 0.04) + 0.5 * (0.6 + 0.05 + 0.06)
OUTER_SIGNED_P = 1.5 * (0.4 + 0.1 - 0.07 - 0.03) + 0.5 * (-0.3 + 0.08 + 0.09)
OUTER_SIGNED_N = 1.5 * (0.2 + 0.05 - 0.02 - 0.04) + 0.5 * (-0.6 + 0.05 + 0.06)


def test_outer_sums_by_hand():
    assert (OUTER_P, OUTER_N, OUTER_SIGNED_P, OUTER_SIGNED_N) == pytest.approx((1.135, 0.82, 0.535, 0.04))
    # the same weights as the charge model's: a coupling and its mirror image count twice one coupling
    pairs = [("s1bot_p", "s2bot_p", 0.4), ("s1bot_p", "itop_p", 0.1), ("s1bot_p", "s2bot_n", 0.07),
             ("s1bot_p", "itop_n", 0.03), ("s2bot_p", "ibot_p", 0.3), ("ibot_p", "s2bot_n", 0.08),
             ("ibot_p", "itop_n", 0.09)]
    assert sum(2 * eq.coupling_weight(a, b) * value for a, b, value in pairs) == pytest.approx(OUTER_SIGNED_P)


@pytest.fixture
def outer(root, cases, tmp_path):
    return caparray_on(root, cases / "caparray_outer.spice", tmp_path,
                       ["outer_coupling_pct", "outer_coupling_signed_pct"])


@pytest.mark.ngspice
def test_outer_couplings(outer):
    # each side over its own Cs1, 180 fF on p and 182 fF on n, p the worse
    assert outer["outer_coupling_pct"] == pytest.approx([100 * OUTER_P / 180, 100 * OUTER_N / 182], rel=1e-5)
    assert outer["outer_coupling_signed_pct"] == pytest.approx(
        [100 * OUTER_SIGNED_P / 180, 100 * OUTER_SIGNED_N / 182], rel=1e-5)
    assert outer["s1bot_n_to_itop_p_pct"] == pytest.approx([100 * 0.04 / 182], rel=1e-5)


@pytest.mark.ngspice
def test_middle_node_plain_sums(weighted):
    # every coupling once, the own capacitor and the joined middle terminal left out
    assert weighted["mids1_unweighted_pct"] == pytest.approx([100 * 1.49 / 180, 100 * 1.45 / 182], rel=1e-5)
    assert weighted["mids2_unweighted_pct"] == pytest.approx([100 * 0.96 / 180, 100 * 1.01 / 182], rel=1e-5)


SWITCH_FIGURES = ["s1_ron_kohm", "s7_ron_kohm", "middle_coff_a_ff", "join_con_ff", "vg_ff"]


def switch_bench(root, case, tmp_path, **peaks):
    text = case.read_text()
    for name, value in peaks.items():
        text, found = re.subn(rf"{name}=[0-9.]+", f"{name}={value}", text)
        assert found == 1, name
    tmp_path.mkdir(parents=True, exist_ok=True)
    stand_in = tmp_path / case.name
    stand_in.write_text(text)
    return spice.run(bench_with(root, "switches.sp", stand_in), tmp_path / "run", "switches", expect=SWITCH_FIGURES)


@pytest.fixture
def switches(root, cases, tmp_path):
    require_tool("ngspice")
    return switch_bench(root, cases / "switches_known.spice", tmp_path)


# Each class's on-resistance peaks at a known voltage and falls 10 kohm per volt either side (vdd = 3.3 V, vcm
# 1.65 V). Each position reads the class it is drawn from, over its own range: S1 and S2 over the input, vcm
# +/- 0.4 V; S3 and S4 at vcm; S5 at the two references, vcm +/- 0.8 V; S6 over vcm +/- 0.4 V; S7 over vcm
# +/- 0.3 V. A peak outside a range leaves the nearer edge as the largest value.
@pytest.mark.ngspice
def test_switch_resistance_by_position(switches):
    expected = {
        "s1_ron_kohm": 20 - 10 * (2.2 - 2.05),   # sample, peak above the input range
        "s4_ron_kohm": 20 - 10 * (2.2 - 1.65),   # sample at vcm
        "s2_ron_kohm": 30 - 10 * (1.25 - 1.0),   # middle, peak below the input range
        "s3_ron_kohm": 30 - 10 * (1.65 - 1.0),   # middle at vcm
        "s5_ron_kohm": 50 - 10 * (2.45 - 1.9),   # reference: the high reference is the worse
        "s6_ron_kohm": 40,                       # join, peak inside the range
        "s7_ron_kohm": 60,                       # summing, peak inside vcm +/- 0.3 V
    }
    for name, value in expected.items():
        assert switches[name] == pytest.approx([value], rel=1e-3), name


@pytest.mark.ngspice
def test_reference_switch_takes_the_worse_reference_both_ways(root, cases, tmp_path):
    require_tool("ngspice")
    low = switch_bench(root, cases / "switches_known.spice", tmp_path, reference_peak=1.4)
    assert low["s5_ron_low"] == pytest.approx([50 - 10 * (1.4 - 0.85)], rel=1e-3)
    assert low["s5_ron_kohm"] == pytest.approx(low["s5_ron_low"], rel=1e-6)
    high = switch_bench(root, cases / "switches_known.spice", tmp_path / "high", reference_peak=1.9)
    assert high["s5_ron_kohm"] == pytest.approx(high["s5_ron_high"], rel=1e-6)
    assert high["s5_ron_high"] > high["s5_ron_low"]


@pytest.mark.ngspice
def test_range_edges_follow_the_peak(root, cases, tmp_path):
    require_tool("ngspice")
    # the peak of S7's class moved just past the top of vcm +/- 0.3 V leaves the edge, 10 mV below the top
    past = switch_bench(root, cases / "switches_known.spice", tmp_path, summing_peak=1.96)
    assert past["s7_ron_kohm"] == pytest.approx([60 - 10 * 0.01], rel=2e-4)


@pytest.mark.ngspice
def test_switch_capacitances(switches):
    # closed: a and b to vss, the coupling between them moving with both; open: one terminal with the coupling
    classes = {"sample": (1.1, 1.2, 0.1), "middle": (0.5, 0.9, 0.2), "join": (1.5, 1.3, 0.3),
               "reference": (4.0, 5.0, 0.4), "summing": (3.0, 2.0, 0.5)}
    for name, (a, b, ab) in classes.items():
        assert switches[f"{name}_con_ff"] == pytest.approx([a + b], rel=1e-4), name
        assert switches[f"{name}_coff_a_ff"] == pytest.approx([a + ab], rel=1e-4), name
        assert switches[f"{name}_coff_b_ff"] == pytest.approx([b + ab], rel=1e-4), name
    assert switches["join_weighted_ff"] == pytest.approx([(2.8 + 1.6) / 4], rel=1e-4)
    # S7 closed and S4 open at a
    assert switches["vg_ff"] == pytest.approx([5.0 + 1.2], rel=1e-4)


@pytest.mark.ngspice
def test_switch_bench_without_a_class_fails(root, cases, tmp_path):
    require_tool("ngspice")
    text = (cases / "switches_known.spice").read_text()
    stand_in = tmp_path / "four.spice"
    stand_in.write_text(text[:text.index(".subckt cp_switch_summing")])
    with pytest.raises(spice.SpiceError, match="switches in .*ngspice failed"):
        spice.run(bench_with(root, "switches.sp", stand_in), tmp_path, "switches", expect=SWITCH_FIGURES)


@pytest.mark.ngspice
def test_bench_on_a_garbled_cell_fails(root, cases, tmp_path):
    require_tool("ngspice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((cases / "caparray_known.spice").read_text().replace("143f", "143ff("))
    with pytest.raises(spice.SpiceError, match="caparray in .*ngspice failed"):
        spice.run(bench_with(root, "caparray_ac.sp", garbled), tmp_path, "caparray", expect=["ratio"])


@pytest.mark.ngspice
def test_bench_with_a_missing_cell_fails(root, tmp_path):
    require_tool("ngspice")
    with pytest.raises(spice.SpiceError, match="switches in .*ngspice failed"):
        spice.run(bench_with(root, "switches.sp", tmp_path / "absent.spice"), tmp_path, "switches",
                  expect=SWITCH_FIGURES)


@pytest.mark.ngspice
def test_missing_figure_fails(tmp_path):
    require_tool("ngspice")
    deck = "* prints nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no value for ratio"):
        spice.run(deck, tmp_path, "empty", expect=["ratio"])


@pytest.mark.parametrize("text, why", [("ratio = nan", "ratio is nan"), ("ratio = 1.2.3", "is not a number")])
def test_garbled_figure_fails(text, why):
    with pytest.raises(spice.SpiceError, match=why):
        spice.parse_figures(text)
