import math
import re
import shlex
import subprocess
import sys
import tomllib
from argparse import Namespace
from dataclasses import replace

import pytest

from conftest import ROOT, bench_deck, bench_with, near
from figpump import kit, ota, sizing, spice

QUANTITIES = dict(id=1e-6, vds=1.0, vgs=1.0, vdsat=0.2, vth=0.8, gm=2e-5, gds=1e-7, gmbs=4e-6, cgg=2e-14)


@pytest.fixture(scope="module")
def record():
    return sizing.load(ROOT / "sizing/cp_integrator.toml")


def printed(record, change=None, drop=None):
    """The lines that the operating-point deck prints, one value per quantity of every set's first instance."""
    lines = []
    for _, _, instance, _ in ota.sets(record):
        for quantity, value in QUANTITIES.items():
            if (instance, quantity) == drop:
                continue
            word = change.get((instance, quantity), f"{value:g}") if change else f"{value:g}"
            lines.append(f"{instance}.{quantity} = {word}")
    return "\n".join(lines)


def device(group, label, count, margin=0.3, **values):
    numbers = dict(QUANTITIES) | values
    numbers["vds"] = numbers["vdsat"] + margin
    return ota.Device(group, label, f"x{group}_0", count, numbers)


# PARSING
def test_parse_reads_every_set(record):
    devices = ota.parse(printed(record), record)
    assert [device.name for device in devices][:5] == ["n_reference", "p_reference_feed", "p_reference", "tail", "input_p"]
    assert devices[4].count == record.ota["input"].count
    assert devices[4].margin == near(0.8)


def test_missing_value_fails(record):
    with pytest.raises(ota.OtaError, match="no gds for xtail_0"):
        ota.parse(printed(record, drop=("xtail_0", "gds")), record)


@pytest.mark.parametrize("word", ["", "nan", "1.0e-6x"])
def test_garbled_value_fails(record, word):
    with pytest.raises(ota.OtaError, match="xsink_p_0.vdsat"):
        ota.parse(printed(record, change={("xsink_p_0", "vdsat"): word}), record)


def test_device_without_current_fails(record):
    with pytest.raises(ota.OtaError, match="xinput_n_0 carries no current"):
        ota.parse(printed(record, change={("xinput_n_0", "id"): "0"}), record)


def test_missing_corner_key_and_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(ota.OtaError, match="corner tt has no temp"):
        ota.corners(path)
    path.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "3.3"\ntemp = 27\n')
    with pytest.raises(ota.OtaError, match="must be numbers"):
        ota.corners(path)
    path.write_text("[[corner]\n")
    with pytest.raises(ota.OtaError, match="not TOML"):
        ota.corners(path)
    with pytest.raises(ota.OtaError, match="no such limits file"):
        ota.corners(tmp_path / "absent.toml")


def test_locked_corners(root):
    found = ota.corners(root / ota.LIMITS)
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold", "fs_cold", "fs_hot"]
    assert found["fs_cold"] == ota.Corner("fs_cold", "fs", 3.0, -40.0)


def test_unknown_corner_fails(root):
    arguments = Namespace(record=str(root / "sizing/cp_integrator.toml"), cells=str(root / "cells"),
                          limits=str(root / ota.LIMITS), runs="unused", corners=["nokit_cold"])
    with pytest.raises(ota.OtaError, match="no corner nokit_cold"):
        ota.run(arguments, root)


# THE LEAST MARGIN, IN BOTH ORDERS
def test_least_margin_either_order():
    wide, narrow = device("tail", "", 6, margin=0.40), device("sink", "p", 3, margin=0.15)
    assert ota.least_margin([wide, narrow]) is narrow
    assert ota.least_margin([narrow, wide]) is narrow
    with pytest.raises(ota.OtaError):
        ota.least_margin([])


def test_margin_below_zero_is_kept_negative():
    assert device("sink", "p", 3, margin=-0.02).margin == near(-0.02)


# THE GAIN BY HAND
def test_hand_gain_of_known_devices():
    # each cascode: gm 20 uS, gmbs 0, gds 0.1 uS; below the NMOS cascode 10 Mohm, above the folding node 5 Mohm
    cascode = dict(gm=2e-5, gmbs=0.0, gds=1e-7)
    devices = [
        device("input", "p", 2, gm=1e-5, gds=1e-7),           # 20 uS and 0.2 uS for the side
        device("source", "p", 2, gds=1e-8),                   # 0.02 uS: r_fold = 1/(0.22 uS)
        device("p_cascode", "p", 1, **cascode),
        device("n_cascode", "p", 1, **cascode),
        device("sink", "p", 1, gds=1e-7),
    ]
    figures = ota.hand(devices)
    r_fold = 1 / 2.2e-7
    r_n = 1e7 + 1e7 + 2e-5 * 1e7 * 1e7
    r_p = 1e7 + r_fold + 2e-5 * 1e7 * r_fold
    assert figures.gm == near(2e-5)
    assert figures.r_n == near(r_n) and figures.r_p == near(r_p)
    assert figures.gain == near(2e-5 * r_n * r_p / (r_n + r_p))
    # the folding node: r_fold in parallel with (ro + R_N)/(1 + gm ro) of the PMOS cascode
    into = (1e7 + r_n) / (1 + 2e-5 * 1e7)
    assert figures.fold_gain == near(2e-5 * r_fold * into / (r_fold + into))


def test_hand_gain_counts_the_set():
    base = [device("input", "p", 2, gm=1e-5), device("source", "p", 6), device("p_cascode", "p", 1),
            device("n_cascode", "p", 1), device("sink", "p", 3)]
    doubled = [replace(base[0], count=4)] + base[1:]
    assert ota.hand(doubled).gm == near(2 * ota.hand(base).gm)


def test_hand_gain_needs_every_group():
    with pytest.raises(ota.OtaError, match="no device of group sink"):
        ota.hand([device("input", "p", 2), device("source", "p", 6), device("p_cascode", "p", 1),
                  device("n_cascode", "p", 1)])


# THE TABLE
def test_table_prints_each_current_on_its_own_row():
    devices = [device("input", "p", 2, id=1.25e-6), device("source", "p", 6, id=3.5e-6),
               device("p_cascode", "p", 1, id=0.75e-6), device("n_cascode", "p", 1, id=2.125e-6),
               device("sink", "p", 3, id=0.5e-6)]
    lines = ota.table(devices, ota.Corner("tt", "tt", 3.3, 27.0)).splitlines()
    assert lines[1].split()[:4] == ["set", "count", "id", "uA"]
    rows = [line.split()[:3] for line in lines[2:2 + len(devices)]]
    assert rows == [["input_p", "2", "1.250"], ["source_p", "6", "3.500"], ["p_cascode_p", "1", "0.750"],
                    ["n_cascode_p", "1", "2.125"], ["sink_p", "3", "0.500"]]


# AGAINST THE SIMULATOR
@pytest.fixture(scope="module")
def tt_op(record, tmp_path_factory):
    corner = ota.corners(ROOT / ota.LIMITS)["tt"]
    return ota.operating_point(ROOT, record, ROOT / "cells", corner, tmp_path_factory.mktemp("ota_op"))


@pytest.fixture(scope="module")
def tt_gain(tmp_path_factory):
    deck = bench_deck(ROOT, "ota.sp", ROOT / "cells/cp_ota.spice")
    return spice.run(deck, tmp_path_factory.mktemp("ota"), "ota", expect=["gain_db"])["gain_db"][0]


@pytest.mark.ngspice
def test_gain_by_hand_at_tt(tt_op, tt_gain):
    """The ota bench's gain against gm (R_N || R_P) from the operating point, within 1 dB."""
    assert abs(tt_gain - ota.hand(tt_op).gain_db) < 1.0


@pytest.mark.ngspice
def test_budgets_at_ss_hot(root, record, tmp_path):
    """At least 10 uS of input gm and 1.3 uA of slew current per side (half the tail) at ss_hot."""
    corner = ota.corners(root / ota.LIMITS)["ss_hot"]
    devices = {device.name: device for device in ota.operating_point(root, record, root / "cells", corner, tmp_path)}
    pair = devices["input_p"]
    assert pair.values["gm"] * pair.count > 10e-6
    assert devices["tail"].values["id"] * devices["tail"].count / 2 > 1.3e-6


@pytest.mark.ngspice
def test_loop_gain_at_dc_is_ota_gain_times_beta(root, record, cases, tt_gain, tmp_path):
    """The loop bench's loop gain at 30 Hz against the ota bench's gain times the feedback factor of the cells.

    Everything runs on the schematics at tt. The feedback factor is Ci over Ci, the series Cs1 and Cs2 (the
    kit's MiM formula times the unit counts), the switches on the virtual ground (the switches bench's vg_ff) and
    the OTA's input capacitance at 30 Hz (tests/cases/ota_input.sp). At DC the folding node's gain multiplies
    the input pair's gate-drain capacitance, so that input capacitance is several times the 1 MHz figure.
    """
    cells = root / "cells"
    switches = [cells / f"cp_switch_{name}.spice" for name in sizing.SWITCH_CLASSES]
    text = f"* ota input\n{spice.kit_models('tt')}\n.param vdd=3.3\n.include {cells / 'cp_ota.spice'}\n"
    text += (cases / "ota_input.sp").read_text().split("\n", 1)[1]
    c_in = spice.run(text, tmp_path / "input", "input", expect=["input_ff"])["input_ff"][0] * 1e-15
    vg = spice.run(bench_deck(root, "switches.sp", switches), tmp_path / "switches", "switches",
                   expect=["vg_ff"])["vg_ff"][0] * 1e-15
    composed = [cells / "cp_ota.spice", cells / "cp_caparray.spice", cells / "cp_cmfb.spice", *switches]
    loop = spice.run(bench_deck(root, "loop.sp", composed), tmp_path / "loop", "loop", expect=["loop_db"])["loop_db"][0]

    unit = kit.mim_unit(record.capacitor.unit_w_um, record.capacitor.unit_l_um)
    ci, cs1, cs2 = (unit * count for count in (record.capacitor.ci_units, record.capacitor.cs1_units,
                                               record.capacitor.cs2_units))
    beta = ci / (ci + cs1 * cs2 / (cs1 + cs2) + vg + c_in)
    assert abs(loop - (tt_gain + 20 * math.log10(beta))) < 1.0


# THE BENCH ON A KNOWN AMPLIFIER
# the swing stand-in at vcm, gm 20 uS into 100 Mohm on each side, cload 100 fF: 66.02 dB and a unity-gain
# frequency of gm/(2 pi cload)
@pytest.mark.ngspice
def test_bench_on_known_amplifier(root, cases, tmp_path):
    bench = spice.run(bench_with(root, "ota.sp", cases / "ota_swing.spice"), tmp_path, "ota",
                      expect=["gain_db", "ugf_mhz"])
    assert bench["gain_db"][0] == pytest.approx(20 * math.log10(20e-6 * 100e6), abs=0.01)
    # the pole is at 16 kHz, so above it the gain falls as gm/(2 pi f cload), within 1e-6 of it at unity
    assert bench["ugf_mhz"][0] == pytest.approx(20e-6 / (2 * math.pi * 100e-15) / 1e6, rel=0.01)


@pytest.mark.ngspice
def test_bench_without_ota_fails(root, cases, tmp_path):
    stand_in = tmp_path / "renamed.spice"
    stand_in.write_text((cases / "ota_known.spice").read_text().replace("cp_ota", "cp_amplifier"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(bench_with(root, "ota.sp", stand_in), tmp_path / "run", "ota", expect=["gain_db"])


@pytest.mark.ngspice
def test_bench_without_common_mode_control_fails(root, cases, tmp_path):
    """ota_known.spice holds its outputs at mid-supply whatever cmfb does, so the swing cannot be read."""
    with pytest.raises(spice.SpiceError, match="common-mode loop leaves the outputs -400 mV from their level above"):
        spice.run(bench_with(root, "ota.sp", cases / "ota_known.spice"), tmp_path, "ota")


# THE SWING SEARCH ON A STAND-IN
# tests/cases/ota_swing.spice: gm r0 = 2000 at vcm, falling with the output common mode x to gm r0/2 at
# x = +above and x = -below. Its own common-mode gain of 100 V/V from cmfb and the bench's 1000 leave x short of
# the level that the bench asks for by 1 part in 1e5, and cmref offset above the balance moves x down by
# offset/1000.
STAND_IN = dict(gm=20e-6, r0=100e6, above=0.7, below=0.9, offset=2e-3)
COMMON_MODE_LOOP = 100 * 1000
EXCURSION = 0.5 * 0.8
MARGIN = 0.2


@pytest.fixture(scope="module")
def gain_limit_db():
    rows = tomllib.loads((ROOT / ota.LIMITS).read_text())["spec"]
    return next(row for row in rows if row["name"] == "ota_gain")["min"]


def stand_in(cases, folder, **change):
    """The stand-in with some of its parameters changed on its .subckt line."""
    header, body = (cases / "ota_swing.spice").read_text().split("\nrbias", 1)
    for name, value in change.items():
        header, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", header)
        assert count == 1, name
    path = folder / "ota_swing_changed.spice"
    path.write_text(f"{header}\nrbias{body}")
    return path


def swing(root, case, folder, vfs=None):
    deck = bench_with(root, "ota.sp", case)
    if vfs is not None:
        # signoff appends its parameters after the bench, as here
        head, tail = deck.rsplit("\n.end", 1)
        deck = f"{head}\n.param vfs={vfs}\n.end{tail}"
    return {name: values[0] for name, values in spice.run(deck, folder, "ota").items()}


def commanded(x, offset):
    """The level less vcm that the bench asks for when the stand-in's outputs sit at vcm + x."""
    return (x * (COMMON_MODE_LOOP + 1) + 100 * offset) / COMMON_MODE_LOOP


def hand_gain_db(target, gm, r0, above, below, offset):
    """The stand-in's gain when the bench asks for its outputs at vcm + target."""
    x = (COMMON_MODE_LOOP * target - 100 * offset) / (COMMON_MODE_LOOP + 1)
    edge = above if x > 0 else below
    return 20 * math.log10(gm * r0 / (1 + (x / edge) ** 2))


def hand_headroom_mv(sense, limit_db, gm, r0, above, below, offset):
    edge = above if sense > 0 else below
    x = sense * edge * math.sqrt(gm * r0 / 10 ** (limit_db / 20) - 1)
    return 1e3 * sense * commanded(x, offset)


@pytest.mark.ngspice
def test_swing_on_stand_in(root, cases, tmp_path, gain_limit_db):
    figures = swing(root, cases / "ota_swing.spice", tmp_path)
    high = hand_headroom_mv(1, gain_limit_db, **STAND_IN)
    low = hand_headroom_mv(-1, gain_limit_db, **STAND_IN)
    assert (high, low) == (pytest.approx(700.0, abs=0.1), pytest.approx(900.0, abs=0.1))

    # the bisection's last interval is 1.65 V/40/2^8 = 0.16 mV, and the midpoint is printed
    assert figures["headroom_high_mv"] == pytest.approx(high, abs=0.1)
    assert figures["headroom_low_mv"] == pytest.approx(low, abs=0.1)
    assert figures["gain_high_db"] == pytest.approx(hand_gain_db(EXCURSION, **STAND_IN), abs=0.005)
    assert figures["gain_low_db"] == pytest.approx(hand_gain_db(-EXCURSION, **STAND_IN), abs=0.005)
    assert figures["gain_db"] == pytest.approx(hand_gain_db(0, **STAND_IN), abs=0.005)
    for side, headroom in (("high", high), ("low", low)):
        window = figures[f"window_{side}_mv"]
        assert window == pytest.approx((1 - MARGIN) * (headroom - 1e3 * EXCURSION), abs=0.1)
        assert window == pytest.approx((1 - MARGIN) * (figures[f"headroom_{side}_mv"] - 1e3 * EXCURSION), abs=2e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_balance_is_cmref_offset(root, cases, tmp_path, offset):
    """cmref offset above the balance by offset leaves cmfb - cmref at -offset less the loop's 1 part in 1e5."""
    figures = swing(root, stand_in(cases, tmp_path, offset=offset), tmp_path / "run")
    expected = -1e3 * offset * COMMON_MODE_LOOP / (COMMON_MODE_LOOP + 1)
    assert figures["balance_mv"] == pytest.approx(expected, abs=1e-4)
    assert figures["balance_mv"] == pytest.approx(1e3 * figures["output_cm_mv"], rel=1e-4)


@pytest.mark.ngspice
def test_excursion_follows_vfs(root, cases, tmp_path, gain_limit_db):
    figures = swing(root, cases / "ota_swing.spice", tmp_path, vfs=0.6)
    assert figures["gain_high_db"] == pytest.approx(hand_gain_db(0.3, **STAND_IN), abs=0.005)
    assert figures["window_high_mv"] == pytest.approx(
        (1 - MARGIN) * (hand_headroom_mv(1, gain_limit_db, **STAND_IN) - 300), abs=0.1)


@pytest.mark.ngspice
def test_gain_at_vcm_just_over_limit_holds(root, cases, tmp_path, gain_limit_db):
    """gm r0 = 1002, 60.017 dB at vcm, falling slowly: 60 dB at 0.894 V on both sides."""
    change = dict(r0=50.1e6, above=20, below=20)
    figures = swing(root, stand_in(cases, tmp_path, **change), tmp_path / "run")
    for side, sense in (("high", 1), ("low", -1)):
        expected = hand_headroom_mv(sense, gain_limit_db, **(STAND_IN | change))
        assert expected == pytest.approx(894.4, abs=0.1)
        assert figures[f"headroom_{side}_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [
    (dict(r0=49.9e6), "the gain at vcm, 59.98.* dB, is under the limit"),
    (dict(above=1e3), "stays above 60 dB out to the supply above vcm"),
    (dict(below=1e3), "stays above 60 dB out to the supply below vcm"),
    (dict(above=0.395), r"window above vcm, -[34]\.\d+ mV, is not above 0"),
    (dict(below=0.395), r"window below vcm, -[34]\.\d+ mV, is not above 0"),
], ids=["under_limit_at_vcm", "never_falls_above", "never_falls_below", "window_above", "window_below"])
def test_swing_refusals(root, cases, tmp_path, change, message):
    with pytest.raises(spice.SpiceError, match=message):
        swing(root, stand_in(cases, tmp_path, **change), tmp_path / "run")


@pytest.mark.ngspice
@pytest.mark.parametrize("side", ["above", "below"])
def test_window_just_positive_holds(root, cases, tmp_path, side):
    figures = swing(root, stand_in(cases, tmp_path, **{side: 0.405}), tmp_path / "run")
    name = "window_high_mv" if side == "above" else "window_low_mv"
    assert figures[name] == pytest.approx((1 - MARGIN) * 5.0, abs=0.1)


@pytest.mark.ngspice
def test_no_excursion_fails(root, cases, tmp_path):
    with pytest.raises(spice.SpiceError, match="the excursion, 0 V, must be above 0"):
        swing(root, cases / "ota_swing.spice", tmp_path, vfs=0)


def test_gain_limit_is_the_ota_gain_row(root, gain_limit_db):
    params = re.findall(r"^\.param gain_min_db=(\S+)$", (root / "benches/ota.sp").read_text(), re.MULTILINE)
    assert [float(value) for value in params] == [gain_limit_db]
    rows = tomllib.loads((root / "signoff/cp_integrator.toml").read_text())["spec"]
    swing_rows = {row["name"]: row for row in rows if row["name"] in ("ota_gain_high", "ota_gain_low")}
    assert [row["min"] for row in swing_rows.values()] == [gain_limit_db, gain_limit_db]
    assert swing_rows["ota_gain_high"]["figure"] == "ota.gain_high_db"
    assert swing_rows["ota_gain_low"]["figure"] == "ota.gain_low_db"


@pytest.mark.ngspice
def test_schematic_of_another_record_suggests_commands_that_work(root):
    """The two commands that ota suggests for a record whose cells are not in cells/ are run as printed."""
    refused = subprocess.run([sys.executable, "-m", "figpump", "ota", "tt", "--record", "tests/cases/sizing_7um.toml"],
                             cwd=root, capture_output=True, text=True)
    assert refused.returncode == 2
    match = re.search(r"write it with (.+), then run (.+)$", refused.stderr.strip())
    assert match, refused.stderr
    for command in match.groups():
        result = subprocess.run(shlex.split(command), cwd=root, capture_output=True, text=True)
        assert result.returncode == 0, f"{command}: {result.stderr}"
    assert "cp_ota at tt" in result.stdout
