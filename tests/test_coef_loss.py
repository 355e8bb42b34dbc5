"""The coef bench on the schematic at tt against k = Cs/(2 Ci) with the loss formula of the middle node, fed with
the schematic's capacitors and the switches' capacitances at the operating point."""

import re

import pytest

from figpump import equations as eq
from figpump import netlist, sizing, spice, window
from conftest import ROOT, bench_deck, require_tool

pytestmark = pytest.mark.ngspice

FF = 1e-15
FIGURES = ["k", "k_in", "k_dac"]
# the kit's nominal MiM model, unit C = ca (w + dw)(l + dw)
MIM_CA_FF_UM2 = 2.00
MIM_DW_UM = 0.15
# ports of cp_integrator's instances on the middle node, by instance and port position
MIDDLE_PORTS = {(f"{instance}_{side}", position): f"{net}_{side}" for side in "pn"
                for instance, position, net in (("xs3", 0, "s1top"), ("xs6", 0, "s1top"), ("xs2", 0, "s2top"),
                                                ("xs6", 1, "s2top"))}
ARRAY_PORTS = {("xarray", 0): "s1top_p", ("xarray", 2): "s2top_p", ("xarray", 6): "s1top_n",
               ("xarray", 8): "s2top_n"}


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    require_tool("ngspice")
    folder = tmp_path_factory.mktemp("coef_loss")
    record = sizing.load(ROOT / "sizing/cp_integrator.toml")
    cells = ROOT / "cells"
    figures = {}

    # CAPACITORS AND SWITCHES
    figures.update(spice.run(
        bench_deck(ROOT, "caparray_ac.sp", cells / "cp_caparray.spice"), folder / "array", "caparray",
        expect=["cs1_ff", "cs2_ff", "ci_ff", "mids1_parasitic_pct", "mids2_parasitic_pct"]))
    switches = [cells / f"{netlist.switch_cell(name)}.spice" for name in record.switches]
    figures.update(spice.run(bench_deck(ROOT, "switches.sp", switches), folder / "switches", "switches",
                             expect=["middle_coff_a_ff", "join_con_ff", "join_coff_b_ff"]))

    # WINDOW
    # the ota bench on the schematic cp_ota, as the coef command takes the corner's window
    header = folder / "header.spice"
    header.write_text(f"* tt\n{spice.kit_models('tt')}\n.temp 27\n.param vdd=3.3\n")
    (folder / "window").mkdir()
    corner = window.corner_window(window.Inputs(header, cells / "cp_ota.spice", folder / "window", {}),
                                  folder / "window" / "ota")

    # STEP
    parameters = (f".param window_high_mv={corner.window_high_mv:.6g}\n"
                  f".param window_low_mv={corner.window_low_mv:.6g}\n")
    deck = bench_deck(ROOT, "coef.sp", sorted(cells.glob("*.spice"))).replace("\n", f"\n{parameters}", 1)
    figures.update(spice.run(deck, folder / "coef", "coef", expect=FIGURES))
    return record, figures


def middle_node_ff(figures):
    """Ca and Cb of one side: S3 open and S6 closed but for its b side, then S2 open and the b side of S6,
    which holds the input from phase 1."""
    ca = figures["middle_coff_a_ff"][0] + figures["join_con_ff"][0] - figures["join_coff_b_ff"][0]
    cb = figures["middle_coff_a_ff"][0] + figures["join_coff_b_ff"][0]
    return ca, cb


def prediction(figures):
    c, ci = figures["cs1_ff"][0], figures["ci_ff"][0]
    ca, cb = middle_node_ff(figures)
    return c, ci, ca, cb, eq.full_scale_coefficient(c * FF, ci * FF, ca * FF, cb * FF)


def loss(k, c, ci):
    return 1 - k / (c / ci)


def test_middle_node_holds_the_array_and_three_switches():
    # the prediction counts S2, S3 and S6 alone beside the array, each on the terminal that the switch bench reads
    path = ROOT / "cells/cp_integrator.spice"
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        if fields[0][0] == "+":
            pytest.fail(f"{path}: a continuation line is not read here: {line!r}")
        for position, net in enumerate(fields[1:]):
            if re.fullmatch(r"s[12]top_[pn]", net.lower()):
                found[(fields[0], position)] = net
    assert found == {**MIDDLE_PORTS, **ARRAY_PORTS}


def test_schematic_array_is_the_record(schematic_tt):
    record, figures = schematic_tt
    capacitor = record.capacitor
    unit = MIM_CA_FF_UM2 * (capacitor.unit_w_um + MIM_DW_UM) * (capacitor.unit_l_um + MIM_DW_UM)
    assert figures["cs1_ff"] == [pytest.approx(capacitor.cs1_units * unit, abs=0.01)] * 2
    assert figures["cs2_ff"] == [pytest.approx(capacitor.cs2_units * unit, abs=0.01)] * 2
    assert figures["ci_ff"] == [pytest.approx(capacitor.ci_units * unit, abs=0.01)] * 2
    # the kit's MiM model is a bare capacitor, so the schematic's middle node has no array parasitic
    assert figures["mids1_parasitic_pct"] == [pytest.approx(0, abs=1e-3)] * 2
    assert figures["mids2_parasitic_pct"] == [pytest.approx(0, abs=1e-3)] * 2


def test_coefficient_within_a_third_of_the_predicted_loss(schematic_tt):
    _, figures = schematic_tt
    c, ci, _, _, predicted = prediction(figures)
    assert abs(loss(figures["k"][0], c, ci) - loss(predicted, c, ci)) <= loss(predicted, c, ci) / 3


def test_paths_average_to_the_step(schematic_tt):
    # six digits printed, so 1e-5 is the rounding with room and 0.3 % of the loss in k
    _, figures = schematic_tt
    assert (figures["k_in"][0] + figures["k_dac"][0]) / 2 == pytest.approx(figures["k"][0], rel=0, abs=1e-5)


def test_paths_split_by_ca(schematic_tt):
    # k_in - k_dac = (C/Ci) Ca/(2C + Ca + Cb), so Ca and Cb swapped would predict a split 3.6 times smaller
    _, figures = schematic_tt
    c, ci, ca, cb, _ = prediction(figures)
    alpha1, alpha2 = eq.passive_gain(c, ca, cb)
    split = c / ci * (alpha1 - alpha2)
    assert split == pytest.approx(c / ci * ca / (2 * c + ca + cb), rel=1e-9)
    assert abs(figures["k_in"][0] - figures["k_dac"][0] - split) <= split / 3


def test_predicted_loss_has_its_size(schematic_tt):
    _, figures = schematic_tt
    c, ci, ca, cb, predicted = prediction(figures)
    expected = loss(predicted, c, ci)
    # first order, Ca/(4C) + Cb/(2C), about 0.62 % with Ca of 2.9 fF and Cb of 0.8 fF
    assert expected == pytest.approx(ca / (4 * c) + cb / (2 * c), rel=0.02)

    # a formula wrong by about a factor of 2 on either term would leave the bench outside its tolerance
    bench = loss(figures["k"][0], c, ci)
    wrong = {
        "loss doubled": 2 * expected,
        "Cb counted once": (ca / 2 + cb / 2) / (2 * c + ca + cb),
        "Cb left out": loss(eq.full_scale_coefficient(c, ci, ca, 0), c, ci),
        "S6 closed left out of Ca": loss(eq.full_scale_coefficient(c, ci, ca - figures["join_con_ff"][0]
                                                                   + figures["join_coff_b_ff"][0], cb), c, ci),
    }
    for name, value in wrong.items():
        assert abs(bench - value) > value / 3, name
