"""The cell benches on stand-in cells whose every capacitance and resistance is known.

ngspice's echo gives six digits, so values agree to 1e-5.
"""

import pytest

from figpump import spice
from conftest import require_tool


def bench_with(root, bench, case, vdd=3.3):
    body = (root / "benches" / bench).read_text().split("\n", 1)[1]
    return f"* {bench} on {case.name}\n.param vdd={vdd}\n.include {case}\n{body}"


@pytest.fixture
def caparray(root, cases, tmp_path):
    require_tool("ngspice")
    deck = bench_with(root, "caparray_ac.sp", cases / "caparray_known.spice")
    return spice.run(deck, tmp_path, "caparray", expect=["ratio", "mids1_parasitic_pct"])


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
    require_tool("ngspice")
    deck = bench_with(root, "caparray_ac.sp", cases / "caparray_weighted.spice")
    return spice.run(deck, tmp_path, "caparray", expect=["mids1_parasitic_pct", "mids2_parasitic_pct"])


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


@pytest.mark.ngspice
def test_middle_node_plain_sums(weighted):
    # every coupling once, the own capacitor and the joined middle terminal left out
    assert weighted["mids1_unweighted_pct"] == pytest.approx([100 * 1.49 / 180, 100 * 1.45 / 182], rel=1e-5)
    assert weighted["mids2_unweighted_pct"] == pytest.approx([100 * 0.96 / 180, 100 * 1.01 / 182], rel=1e-5)


@pytest.fixture
def tgate(root, cases, tmp_path):
    require_tool("ngspice")
    deck = bench_with(root, "tgate.sp", cases / "tgate_known.spice")
    return spice.run(deck, tmp_path, "tgate", expect=["ron_max_kohm", "coff_ff", "con_ff"])


@pytest.mark.ngspice
def test_tgate_resistance(tgate):
    assert tgate["ron_max_kohm"] == pytest.approx([12], rel=1e-4)
    assert tgate["ron_min_kohm"] == pytest.approx([12], rel=1e-4)
    assert tgate["ron_low_kohm"] == pytest.approx([12], rel=1e-4)


@pytest.mark.ngspice
def test_tgate_capacitances(tgate):
    assert tgate["con_ff"] == pytest.approx([0.4 + 0.5 + 0.1 + 0.2], rel=1e-4)
    assert tgate["coff_ff"] == pytest.approx([0.4 + 0.1, 0.5 + 0.2], rel=1e-4)
    assert tgate["cck_ff"] == pytest.approx([0.1 + 0.3], rel=1e-4)
    assert tgate["cckb_ff"] == pytest.approx([0.2], rel=1e-4)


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
    with pytest.raises(spice.SpiceError, match="tgate in .*ngspice failed"):
        spice.run(bench_with(root, "tgate.sp", tmp_path / "absent.spice"), tmp_path, "tgate", expect=["con_ff"])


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
