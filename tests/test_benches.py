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


def test_caparray_capacitors(caparray):
    assert caparray["cs1_ff"] == pytest.approx([70, 72], rel=1e-5)
    assert caparray["cs2_ff"] == pytest.approx([72, 70], rel=1e-5)
    assert caparray["ci_ff"] == pytest.approx([143, 141], rel=1e-5)


def test_caparray_ratio_both_ways(caparray):
    assert caparray["ratio"] == pytest.approx([143 / 142, 141 / 142], rel=1e-5)


def test_caparray_mismatch_is_unsigned(caparray):
    # Cs1 is the smaller on p and the larger on n
    assert caparray["split_mismatch_pct"] == pytest.approx([200 * 2 / 142] * 2, rel=1e-5)


def test_caparray_middle_parasitics(caparray):
    # the 0.2 fF between the two middle terminals of p is left out, being one node in phase 2
    assert caparray["mids1_parasitic_pct"] == pytest.approx([100 * 0.7 / 70, 100 * 1.44 / 72], rel=1e-5)
    assert caparray["mids2_parasitic_pct"] == pytest.approx([100 * 0.85 / 70, 100 * 0.72 / 72], rel=1e-5)
    assert caparray["s2top_p_to_ibot_p_pct"] == pytest.approx([100 * 0.35 / 70], rel=1e-5)


@pytest.fixture
def tgate(root, cases, tmp_path):
    require_tool("ngspice")
    deck = bench_with(root, "tgate.sp", cases / "tgate_known.spice")
    return spice.run(deck, tmp_path, "tgate", expect=["ron_max_kohm", "coff_ff", "con_ff"])


def test_tgate_resistance(tgate):
    assert tgate["ron_max_kohm"] == pytest.approx([12], rel=1e-4)
    assert tgate["ron_min_kohm"] == pytest.approx([12], rel=1e-4)
    assert tgate["ron_low_kohm"] == pytest.approx([12], rel=1e-4)


def test_tgate_capacitances(tgate):
    assert tgate["con_ff"] == pytest.approx([0.4 + 0.5 + 0.1 + 0.2], rel=1e-4)
    assert tgate["coff_ff"] == pytest.approx([0.4 + 0.1, 0.5 + 0.2], rel=1e-4)
    assert tgate["cck_ff"] == pytest.approx([0.1 + 0.3], rel=1e-4)
    assert tgate["cckb_ff"] == pytest.approx([0.2], rel=1e-4)


def test_bench_on_a_garbled_cell_fails(root, cases, tmp_path):
    require_tool("ngspice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((cases / "caparray_known.spice").read_text().replace("143f", "143ff("))
    with pytest.raises(spice.SpiceError, match="caparray in .*ngspice failed"):
        spice.run(bench_with(root, "caparray_ac.sp", garbled), tmp_path, "caparray", expect=["ratio"])


def test_bench_with_a_missing_cell_fails(root, tmp_path):
    require_tool("ngspice")
    with pytest.raises(spice.SpiceError, match="tgate in .*ngspice failed"):
        spice.run(bench_with(root, "tgate.sp", tmp_path / "absent.spice"), tmp_path, "tgate", expect=["con_ff"])


def test_missing_figure_fails(tmp_path):
    require_tool("ngspice")
    deck = "* prints nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no value for ratio"):
        spice.run(deck, tmp_path, "empty", expect=["ratio"])


@pytest.mark.parametrize("text, why", [("ratio = nan", "ratio is nan"), ("ratio = 1.2.3", "is not a number")])
def test_garbled_figure_fails(text, why):
    with pytest.raises(spice.SpiceError, match=why):
        spice.parse_figures(text)
