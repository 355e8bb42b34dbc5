"""The passive bench against the loss formula, on stand-ins with known middle-node parasitics and on the
extracted cells at tt."""

import math

import pytest

from figpump import equations as eq
from figpump import netlist, sizing, spice
from conftest import ROOT, bench_deck, bench_with, extracted, require_tool

pytestmark = pytest.mark.ngspice

FF = 1e-15
FIGURES = ["k", "k_p", "k_n"]


def passive(root, case, folder):
    require_tool("ngspice")
    return spice.run(bench_with(root, "passive.sp", case), folder, "passive", expect=FIGURES)


def loss(k, c, ci):
    return 1 - k / (c / ci)


# STAND-INS
# Cs1 = Cs2 = 100 fF and Ci = 200 fF per side, so k is 0.5 without parasitics
def test_loss_with_known_middle_node(root, cases, tmp_path):
    bench = passive(root, cases / "passive_known.spice", tmp_path)
    predicted = loss(eq.full_scale_coefficient(100 * FF, 200 * FF, 10 * FF, 10 * FF), 100, 200)
    assert loss(bench["k"][0], 100, 200) == pytest.approx(predicted, rel=0.1)
    # Cb counted once, as Ca is, would predict 4.5 % against 6.8 %
    once = (10 / 2 + 10 / 2) / (200 + 20)
    assert loss(bench["k"][0], 100, 200) != pytest.approx(once, rel=0.1)


def test_each_side_reads_its_own_parasitic(root, cases, tmp_path):
    # Ca of 12 fF on p only and Cb of 8 fF on n only, so the sides differ and a swap shows
    bench = passive(root, cases / "passive_unequal.spice", tmp_path)
    k_p = eq.full_scale_coefficient(100 * FF, 200 * FF, 12 * FF, 0)
    k_n = eq.full_scale_coefficient(100 * FF, 200 * FF, 0, 8 * FF)
    assert bench["k_p"] == pytest.approx([k_p], rel=1e-4)
    assert bench["k_n"] == pytest.approx([k_n], rel=1e-4)
    assert bench["k"] == pytest.approx([(k_p + k_n) / 2], rel=1e-4)


def test_missing_switch_cell_fails(root, cases, tmp_path):
    text = (cases / "passive_known.spice").read_text()
    stand_in = tmp_path / "no_join.spice"
    start = text.index(".subckt cp_switch_join")
    stand_in.write_text(text[:start] + text[text.index(".ends cp_switch_join") + len(".ends cp_switch_join"):])
    with pytest.raises(spice.SpiceError, match="passive in .*ngspice failed"):
        passive(root, stand_in, tmp_path / "run")


def test_garbled_array_fails(root, cases, tmp_path):
    # the array stand-in with one port dropped no longer matches the bench's instance
    text = (cases / "passive_known.spice").read_text().replace(" itop_n ibot_n vss\n", " itop_n ibot_n\n", 1)
    stand_in = tmp_path / "garbled.spice"
    stand_in.write_text(text)
    with pytest.raises(spice.SpiceError, match="passive in .*ngspice failed"):
        passive(root, stand_in, tmp_path / "run")


# EXTRACTED CELLS AT TT
@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    require_tool("ngspice")
    root = ROOT
    folder = tmp_path_factory.mktemp("extracted_tt")
    record = sizing.load(root / "sizing/cp_integrator.toml")
    array = extracted(root, "cp_caparray")
    switches = [extracted(root, netlist.switch_cell(name)) for name in record.switches]
    figures = {}
    figures.update(spice.run(bench_deck(root, "caparray_ac.sp", array), folder / "array", "caparray",
                             expect=["cs1_ff", "ci_ff", "mids1_parasitic_pct", "mids2_parasitic_pct"]))
    figures.update(spice.run(bench_deck(root, "switches.sp", switches), folder / "switches", "switches",
                             expect=["middle_coff_a_ff", "join_con_ff", "join_coff_b_ff"]))
    return root, folder, array, switches, figures


def switch_parasitics_ff(figures):
    """Ca and Cb of the switches on the middle node: S3 open and S6 closed but for its b side, then S2 open
    and the b side of S6, which holds the input from phase 1."""
    ca = figures["middle_coff_a_ff"][0] + figures["join_con_ff"][0] - figures["join_coff_b_ff"][0]
    cb = figures["middle_coff_a_ff"][0] + figures["join_coff_b_ff"][0]
    return ca, cb


def test_switch_loss_on_extracted_cells(extracted_tt):
    # the extracted switches on capacitors of the extracted array's values with nothing else on the middle node
    root, folder, _, switches, figures = extracted_tt
    c, ci = figures["cs1_ff"][0], figures["ci_ff"][0]
    ideal = folder / "ideal_array.spice"
    ideal.write_text(
        ".subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n"
        " itop_n ibot_n vss\n"
        + "".join(f"c{name}_{side} {name}top_{side} {name}bot_{side} {value}f\n"
                  for side in "pn" for name, value in (("s1", c), ("s2", c), ("i", ci)))
        + ".ends cp_caparray\n")
    bench = spice.run(bench_deck(root, "passive.sp", [ideal, *switches]), folder / "switch_loss", "passive",
                      expect=FIGURES)
    ca, cb = switch_parasitics_ff(figures)
    predicted = loss(eq.full_scale_coefficient(c * FF, ci * FF, ca * FF, cb * FF), c, ci)
    assert loss(bench["k"][0], c, ci) == pytest.approx(predicted, rel=0.1)


def array_couplings(path):
    """Every coupling capacitor of an extracted cp_caparray, as (net, net, farads); the MiM units are left out."""
    couplings = []
    for line in path.read_text().splitlines():
        if line[:1] in ("C", "c"):
            fields = line.split()
            try:
                value = float(fields[3]) if len(fields) == 4 else math.nan
            except ValueError:
                value = math.nan
            if not 0 < value < 1e-12:
                pytest.fail(f"{path}: cannot read the capacitor line {line!r} as farads")
            couplings.append((fields[1], fields[2], value))
    if not couplings:
        pytest.fail(f"{path}: no coupling capacitor")
    return couplings


def coupling_change(couplings, c_ff):
    """Relative change of k from the array's couplings, each with its weight from equations.coupling_weight;
    the plates of one capacitor count in its value and are left out."""
    return sum(eq.coupling_weight(a, b) * value / (c_ff * FF) for a, b, value in couplings
               if not eq.same_capacitor(a, b))


def test_whole_loss_on_extracted_cells(extracted_tt):
    # the loss formula with the switches' Ca and Cb, extended by every coupling of the array at its weight,
    # middle node and outside it alike, with the analysis's signs: a prediction, not the rows' bound
    root, folder, array, switches, figures = extracted_tt
    c, ci = figures["cs1_ff"][0], figures["ci_ff"][0]
    bench = spice.run(bench_deck(root, "passive.sp", [array, *switches]), folder / "whole", "passive",
                      expect=FIGURES)
    ca, cb = switch_parasitics_ff(figures)
    predicted_k = eq.full_scale_coefficient(c * FF, ci * FF, ca * FF, cb * FF) * (
        1 + coupling_change(array_couplings(array), c))
    predicted = loss(predicted_k, c, ci)
    assert loss(bench["k"][0], c, ci) == pytest.approx(predicted, rel=0.1)
