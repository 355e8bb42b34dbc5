"""Bench figures on the extracted cells at tt, against hand calculations from the kit's models."""

import re

import pytest

from figpump import kit, netlist, sizing, spice
from conftest import bench_deck, extracted, require_tool

pytestmark = pytest.mark.ngspice


def test_cs1_against_mim_model(root, pdk_root, tmp_path):
    require_tool("ngspice")
    record = sizing.load(root / "sizing/cp_integrator.toml").capacitor
    area, bias = kit.mim_nominal()
    unit = area * 1e15 * (record.unit_w_um + bias) * (record.unit_l_um + bias)   # fF
    hand = record.cs1_units * unit
    assert hand == pytest.approx(2 * 2.0 * 6.65 ** 2)

    netlist = extracted(root, "cp_caparray")
    deck = bench_deck(root, "caparray_ac.sp", netlist)
    figures = spice.run(deck, tmp_path, "caparray", expect=["cs1_ff", "ci_ff"])
    # the extracted figure is the kit's units plus the wiring between a capacitor's own plates,
    # which the extractor lists as one capacitor; a factor of 2 or a missing unit lands far outside
    wiring = own_plate_wiring_ff(netlist.read_text())
    assert figures["cs1_ff"][0] == pytest.approx(hand + wiring["s1_p"], rel=0.01)
    assert figures["cs1_ff"][1] == pytest.approx(hand + wiring["s1_n"], rel=0.01)
    assert figures["ci_ff"][0] == pytest.approx(2 * hand + wiring["i_p"], rel=0.01)
    assert figures["ci_ff"][1] == pytest.approx(2 * hand + wiring["i_n"], rel=0.01)


def own_plate_wiring_ff(text):
    """Extracted wiring capacitance between the top and bottom plate nets of each capacitor, in fF."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", line)
        if not match:
            continue
        nets = sorted(match.group(1, 2))
        top = re.match(r"^(s1|s2|i)top_(p|n)$", nets[1])
        if top and nets[0] == f"{top[1]}bot_{top[2]}":
            found[f"{top[1]}_{top[2]}"] = float(match[3]) * 1e15
    for name in ("s1_p", "s1_n", "i_p", "i_n"):
        found.setdefault(name, 0.0)
    return found


OPERATING_POINT = """* nfet of the reference switch in saturation at the gate drive of the low reference
{models}
.param vdd={vdd} vsig={vsig}
xn d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
vd d 0 {{vdd}}
vg g 0 {{vdd}}
vs s 0 {{vsig}}
.control
op
let id = -i(vd)
let vth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "id = $&id"
echo "vth = $&vth"
.endc
.end
"""


def test_ron_against_operating_point(root, pdk_root, tmp_path):
    require_tool("ngspice")
    record = sizing.load(root / "sizing/cp_integrator.toml")
    switch = record.switches["reference"]
    vdd, vsig = 3.3, 3.3 / 2 - 0.8
    deck = OPERATING_POINT.format(models=spice.kit_models("tt"), vdd=vdd, vsig=vsig,
                                  w=f"{switch.nmos_w_um:g}", l=f"{switch.nmos_l_um:g}")
    point = spice.run(deck, tmp_path / "op", "op", expect=["id", "vth"])

    # square law in triode near vds = 0; the pfet is at the edge of conduction at the lowest signal
    overdrive = vdd - vsig - point["vth"][0]
    hand_kohm = overdrive / (2 * point["id"][0]) / 1e3

    cells = [extracted(root, netlist.switch_cell(name)) for name in record.switches]
    bench = spice.run(bench_deck(root, "switches.sp", cells), tmp_path / "bench", "switches",
                      expect=["s5_ron_low"])
    # S5 to the low reference, vcm - vfs
    ratio = bench["s5_ron_low"][0] / hand_kohm
    # velocity saturation lowers the saturation current, so the square law reads Ron about a quarter high
    assert 0.6 < ratio < 1.1, (bench["s5_ron_low"][0], hand_kohm)
