import re
import tomllib

import pytest

from figpump import kit, sizing

GOOD = """
[capacitor]
unit_w_um = 4.0
unit_l_um = 4.0
cs1_units = 2
cs2_units = 2
ci_units = 4
dummy_ring = 1

[switch.sample]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 0.84
pmos_l_um = 0.5

[switch.middle]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 0.42
pmos_l_um = 0.5

[switch.join]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 1.26
pmos_l_um = 0.5

[switch.reference]
nmos_w_um = 1.5
nmos_l_um = 0.5
pmos_w_um = 4.0
pmos_l_um = 0.5

[switch.summing]
nmos_w_um = 1.0
nmos_l_um = 0.5
pmos_w_um = 2.5
pmos_l_um = 0.5

[ota.input]
w_um = 5.0
l_um = 2.0
count = 2

[ota.tail]
w_um = 2.0
l_um = 4.0
count = 6

[ota.source]
w_um = 2.0
l_um = 4.0
count = 6

[ota.p_cascode]
w_um = 4.0
l_um = 1.0
count = 1

[ota.n_cascode]
w_um = 4.0
l_um = 1.0
count = 1

[ota.sink]
w_um = 2.0
l_um = 4.0
count = 3

[ota.n_reference]
w_um = 2.0
l_um = 4.0
count = 2

[ota.p_reference]
w_um = 2.0
l_um = 4.0
count = 2

[ota.p_reference_feed]
w_um = 2.0
l_um = 4.0
count = 2

[ota.n_cascode_bias]
w_um = 0.42
l_um = 8.0
count = 1

[ota.n_cascode_feed]
w_um = 2.0
l_um = 4.0
count = 1

[ota.p_cascode_bias]
w_um = 0.42
l_um = 8.0
count = 1

[ota.p_cascode_feed]
w_um = 2.0
l_um = 4.0
count = 1

[ota.replica_tail]
w_um = 2.0
l_um = 4.0
count = 1

[ota.replica_input]
w_um = 3.4
l_um = 2.0
count = 1

[ota.replica_source]
w_um = 2.0
l_um = 4.0
count = 2

[ota.replica_p_cascode]
w_um = 1.33
l_um = 1.0
count = 1

[ota.replica_n_cascode]
w_um = 1.33
l_um = 1.0
count = 1

[ota.replica_sink]
w_um = 2.0
l_um = 4.0
count = 1

[logic.inverter]
nmos_w_um = 0.42
nmos_l_um = 0.5
pmos_w_um = 1.0
pmos_l_um = 0.5

[logic.nand]
nmos_w_um = 0.84
nmos_l_um = 0.5
pmos_w_um = 1.0
pmos_l_um = 0.5

[cmfb]
unit_w_um = 4.5
unit_l_um = 4.5
held_units = 2
refresh_units = 1
"""


def write(tmp_path, text):
    path = tmp_path / "record.toml"
    path.write_text(text)
    return path


def test_project_record_loads(root):
    record = sizing.load(root / "sizing/cp_integrator.toml")
    assert record.capacitor.cs1_units == 2 and record.capacitor.ci_units == 4
    assert list(record.switches) == ["sample", "middle", "join", "reference", "summing"]
    assert record.switches["join"].pmos_w_um == 1.26 and record.switches["middle"].nmos_l_um == 0.5


def test_good_record(tmp_path):
    record = sizing.load(write(tmp_path, GOOD))
    assert record.capacitor.unit_w_um == 4.0


def test_missing_file_names_it(tmp_path):
    with pytest.raises(sizing.SizingError, match="absent.toml: no such sizing record"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file_names_it(tmp_path):
    path = write(tmp_path, GOOD.replace("cs1_units = 2", "cs1_units = = 2"))
    with pytest.raises(sizing.SizingError, match="record.toml: not TOML"):
        sizing.load(path)


def test_plain_key_in_place_of_a_table_names_it(tmp_path):
    path = write(tmp_path, "capacitor = 3\n" + GOOD[GOOD.index("[switch.sample]"):])
    with pytest.raises(sizing.SizingError, match="record.toml: capacitor = 3 is not a table"):
        sizing.load(path)


def test_binary_file_names_it(tmp_path):
    path = tmp_path / "record.toml"
    path.write_bytes(b"\xff\xfe[capacitor]\n")
    with pytest.raises(sizing.SizingError, match="record.toml: not TOML"):
        sizing.load(path)


@pytest.mark.parametrize("old, new, key", [
    ("unit_w_um = 4.0", "unit_w_um = -4.0", "capacitor.unit_w_um"),
    ("nmos_w_um = 1.5", "nmos_w_um = -1.0", "switch.reference.nmos_w_um"),
    ("pmos_w_um = 0.42", "pmos_w_um = 0.41", "switch.middle.pmos_w_um"),
    ("unit_l_um = 4.0", "unit_l_um = 1.99", "capacitor.unit_l_um"),
    ("unit_l_um = 4.0", "unit_l_um = 30.01", "capacitor.unit_l_um"),
    ("ci_units = 4", "ci_units = 0", "capacitor.ci_units"),
    ("cs2_units = 2", "cs2_units = -1", "capacitor.cs2_units"),
    ("dummy_ring = 1", "dummy_ring = -1", "capacitor.dummy_ring"),
])
def test_out_of_range_names_key(tmp_path, old, new, key):
    with pytest.raises(sizing.SizingError, match=rf"record.toml: {key} = "):
        sizing.load(write(tmp_path, GOOD.replace(old, new)))


@pytest.mark.parametrize("old, new, key, why", [
    ("cs1_units = 2\n", "", "capacitor.cs1_units", "is missing"),
    ("cs1_units = 2", "cs1_units = 2.5", "capacitor.cs1_units", "is not a whole number"),
    ("cs1_units = 2", "cs1_units = true", "capacitor.cs1_units", "is not a whole number"),
    ("nmos_w_um = 1.0", 'nmos_w_um = "1u"', "switch.summing.nmos_w_um", "is not a number"),
])
def test_bad_value_names_key(tmp_path, old, new, key, why):
    with pytest.raises(sizing.SizingError, match=rf"record.toml: {key}.*{why}"):
        sizing.load(write(tmp_path, GOOD.replace(old, new)))


def test_missing_table_names_it(tmp_path):
    text = GOOD.split("[switch.sample]")[0]
    with pytest.raises(sizing.SizingError, match=r"record.toml: table \[switch\] is missing"):
        sizing.load(write(tmp_path, text))


def test_missing_switch_class_names_it(tmp_path):
    start = GOOD.index("[switch.join]")
    text = GOOD[:start] + GOOD[GOOD.index("[switch.reference]"):]
    with pytest.raises(sizing.SizingError, match=r"record.toml: table \[switch.join\] is missing"):
        sizing.load(write(tmp_path, text))


def test_unknown_switch_class_names_it(tmp_path):
    text = GOOD + "\n[switch.series]\nnmos_w_um = 1.0\n"
    with pytest.raises(sizing.SizingError, match=r"table \[switch.series\] is not a switch class \(classes: sample"):
        sizing.load(write(tmp_path, text))


def test_plain_key_in_place_of_a_switch_class_names_it(tmp_path):
    text = GOOD.replace("[switch.sample]", "[switch]\nwidth = 1.0\n\n[switch.sample]")
    with pytest.raises(sizing.SizingError, match=r"switch.width is not a key of the sizing record"):
        sizing.load(write(tmp_path, text))


def test_smallest_legal_sizes_pass(tmp_path):
    text = GOOD.replace("unit_w_um = 4.0", "unit_w_um = 2.0").replace("nmos_w_um = 1.0", "nmos_w_um = 0.42")
    text = text.replace("pmos_w_um = 2.5", "pmos_w_um = 0.42")
    text = text.replace("dummy_ring = 1", "dummy_ring = 0").replace("ci_units = 4", "ci_units = 1")
    record = sizing.load(write(tmp_path, text))
    assert record.capacitor.unit_w_um == 2.0 and record.switches["summing"].nmos_w_um == 0.42
    assert record.switches["summing"].pmos_w_um == 0.42


@pytest.mark.parametrize("old, new, key", [
    ("dummy_ring = 1", "dummy_ring = 1\ncolour = 3", "capacitor.colour"),
    ("pmos_w_um = 1.26", "pmos_w_um = 1.26\nfingers = 2", "switch.join.fingers"),
    ("[capacitor]", "version = 1\n\n[capacitor]", "version"),
])
def test_unknown_key_names_it(tmp_path, old, new, key):
    with pytest.raises(sizing.SizingError, match=rf"record.toml: {key} is not a key of the sizing record"):
        sizing.load(write(tmp_path, GOOD.replace(old, new)))


def test_unknown_table_names_it(tmp_path):
    text = GOOD + "\n[optimiser]\nseed = 1\n"
    with pytest.raises(sizing.SizingError, match=r"record.toml: table \[optimiser\] is not part of the sizing record"):
        sizing.load(write(tmp_path, text))


def test_folder_names_it(tmp_path):
    folder = tmp_path / "record.toml"
    folder.mkdir()
    with pytest.raises(sizing.SizingError, match="record.toml: is a folder, not a sizing record"):
        sizing.load(folder)


def test_case_record_loads(root):
    record = sizing.load(root / "tests/cases/sizing_7um.toml")
    assert record.capacitor.unit_w_um == 7.0 and record.switches["join"].pmos_w_um == 1.26


# OTA GROUPS
def test_project_record_has_every_ota_group(root):
    record = sizing.load(root / "sizing/cp_integrator.toml")
    assert list(record.ota) == list(sizing.OTA_GROUPS)
    assert record.ota["input"] == sizing.DeviceGroup(w_um=5.0, l_um=2.0, count=2)


@pytest.mark.parametrize("old, new, key, why", [
    ("[ota.input]\nw_um = 5.0", "[ota.input]\nw_um = 0.41", "ota.input.w_um", "must be between 0.42 and 100"),
    ("[ota.tail]\nw_um = 2.0\nl_um = 4.0", "[ota.tail]\nw_um = 2.0\nl_um = 0.49", "ota.tail.l_um",
     "must be between 0.5 and 20.2"),
    ("[ota.sink]\nw_um = 2.0\nl_um = 4.0\ncount = 3", "[ota.sink]\nw_um = 2.0\nl_um = 4.0\ncount = 0",
     "ota.sink.count", "must be between 1 and"),
    ("[ota.source]\nw_um = 2.0\nl_um = 4.0\ncount = 6", "[ota.source]\nw_um = 2.0\nl_um = 4.0\ncount = 6.0",
     "ota.source.count", "is not a whole number"),
    ("[ota.n_cascode]\nw_um = 4.0\nl_um = 1.0\n", "[ota.n_cascode]\nw_um = 4.0\n", "ota.n_cascode.l_um",
     "is missing"),
])
def test_bad_ota_value_names_key(tmp_path, old, new, key, why):
    assert old in GOOD
    with pytest.raises(sizing.SizingError, match=rf"record.toml: {key}.*{why}"):
        sizing.load(write(tmp_path, GOOD.replace(old, new)))


def test_smallest_ota_device_passes(tmp_path):
    text = GOOD.replace("[ota.input]\nw_um = 5.0\nl_um = 2.0", "[ota.input]\nw_um = 0.42\nl_um = 0.5")
    assert sizing.load(write(tmp_path, text)).ota["input"] == sizing.DeviceGroup(0.42, 0.5, 2)


def test_missing_ota_group_names_it(tmp_path):
    start = GOOD.index("[ota.p_cascode]")
    text = GOOD[:start] + GOOD[GOOD.index("[ota.n_cascode]"):]
    with pytest.raises(sizing.SizingError, match=r"record.toml: table \[ota.p_cascode\] is missing"):
        sizing.load(write(tmp_path, text))


def test_missing_ota_table_names_it(tmp_path):
    text = GOOD.split("[ota.input]")[0]
    with pytest.raises(sizing.SizingError, match=r"record.toml: table \[ota\] is missing"):
        sizing.load(write(tmp_path, text))


def test_unknown_ota_group_and_key_name_them(tmp_path):
    with pytest.raises(sizing.SizingError,
                       match=r"table \[ota.mirror\] is not a device group of the OTA \(groups: input, tail"):
        sizing.load(write(tmp_path, GOOD + "\n[ota.mirror]\nw_um = 1.0\n"))
    with pytest.raises(sizing.SizingError, match=r"record.toml: ota.tail.fingers is not a key of the sizing record"):
        sizing.load(write(tmp_path, GOOD.replace("[ota.tail]\n", "[ota.tail]\nfingers = 2\n")))


# LOGIC GATES AND CMFB
def test_project_record_has_every_logic_gate_and_replica_group(root):
    record = sizing.load(root / "sizing/cp_integrator.toml")
    assert list(record.logic) == list(sizing.LOGIC_CELLS) == ["inverter", "nand"]
    replicas = ["tail", "input", "source", "p_cascode", "n_cascode", "sink"]
    assert [group for group in record.ota if group.startswith("replica_")] == [f"replica_{name}" for name in replicas]


@pytest.mark.parametrize("start, end, table", [
    ("[logic.inverter]", "[cmfb]", "logic"),
    ("[logic.nand]", "[cmfb]", "logic.nand"),
    ("[cmfb]", None, "cmfb"),
])
def test_missing_logic_or_cmfb_table_names_it(tmp_path, start, end, table):
    text = GOOD[:GOOD.index(start)] + (GOOD[GOOD.index(end):] if end else "")
    with pytest.raises(sizing.SizingError, match=rf"record.toml: table \[{table}\] is missing"):
        sizing.load(write(tmp_path, text))


def test_unknown_logic_gate_and_key_name_them(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"table \[logic.nor\] is not a logic gate \(gates: inverter, nand\)"):
        sizing.load(write(tmp_path, GOOD + "\n[logic.nor]\nnmos_w_um = 1.0\n"))
    with pytest.raises(sizing.SizingError,
                       match=r"record.toml: logic.inverter.fingers is not a key of the sizing record"):
        sizing.load(write(tmp_path, GOOD.replace("[logic.inverter]\n", "[logic.inverter]\nfingers = 2\n")))
    with pytest.raises(sizing.SizingError, match=r"record.toml: cmfb.phases is not a key of the sizing record"):
        sizing.load(write(tmp_path, GOOD.replace("[cmfb]\n", "[cmfb]\nphases = 2\n")))


@pytest.mark.parametrize("old, new, key, why", [
    ("[logic.inverter]\nnmos_w_um = 0.42", "[logic.inverter]\nnmos_w_um = 0.41", "logic.inverter.nmos_w_um",
     "must be between 0.42 and 100"),
    ("[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.5", "[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.49",
     "logic.nand.nmos_l_um", "must be between 0.5 and 20.2"),
    ("unit_w_um = 4.5", "unit_w_um = 1.99", "cmfb.unit_w_um", "must be between 2 and 30"),
    ("unit_w_um = 4.5", "unit_w_um = 30.01", "cmfb.unit_w_um", "must be between 2 and 30"),
    ("held_units = 2", "held_units = 0", "cmfb.held_units", "must be between 1 and"),
    ("refresh_units = 1", "refresh_units = 1.5", "cmfb.refresh_units", "is not a whole number"),
    ("held_units = 2\n", "", "cmfb.held_units", "is missing"),
])
def test_bad_logic_or_cmfb_value_names_key(tmp_path, old, new, key, why):
    assert old in GOOD
    with pytest.raises(sizing.SizingError, match=rf"record.toml: {key}.*{why}"):
        sizing.load(write(tmp_path, GOOD.replace(old, new)))


def test_smallest_logic_gate_and_cmfb_pass(tmp_path):
    text = GOOD
    for old, new in [
        ("[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.5\npmos_w_um = 1.0",
         "[logic.nand]\nnmos_w_um = 0.42\nnmos_l_um = 0.5\npmos_w_um = 0.42"),
        ("unit_w_um = 4.5\nunit_l_um = 4.5\nheld_units = 2", "unit_w_um = 2.0\nunit_l_um = 30.0\nheld_units = 1"),
    ]:
        assert old in text
        text = text.replace(old, new)
    record = sizing.load(write(tmp_path, text))
    assert record.logic["nand"] == sizing.Switch(0.42, 0.5, 0.42, 0.5)
    assert record.cmfb == sizing.Cmfb(unit_w_um=2.0, unit_l_um=30.0, held_units=1, refresh_units=1)


# CEILINGS
NFET_BINS = "the model bins of sky130_fd_pr__nfet_g5v0d10v5"
PFET_BINS = "the model bins of sky130_fd_pr__pfet_g5v0d10v5"
MIM_SIDES = "sides that the kit's generator of sky130_fd_pr__cap_mim_m3_1 draws"


def replaced(text, *pairs):
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("old, new, message", [
    ("[switch.sample]\nnmos_w_um = 0.42", "[switch.sample]\nnmos_w_um = 100.01",
     f"switch.sample.nmos_w_um = 100.01 must be between 0.42 and 100 ({NFET_BINS})"),
    ("pmos_w_um = 0.84\npmos_l_um = 0.5\n\n[switch.middle]", "pmos_w_um = 100.01\npmos_l_um = 0.5\n\n[switch.middle]",
     f"switch.sample.pmos_w_um = 100.01 must be between 0.42 and 100 ({PFET_BINS})"),
    ("[switch.summing]\nnmos_w_um = 1.0\nnmos_l_um = 0.5", "[switch.summing]\nnmos_w_um = 1.0\nnmos_l_um = 20.21",
     f"switch.summing.nmos_l_um = 20.21 must be between 0.5 and 20.2 ({NFET_BINS})"),
    ("pmos_w_um = 2.5\npmos_l_um = 0.5", "pmos_w_um = 2.5\npmos_l_um = 20.21",
     f"switch.summing.pmos_l_um = 20.21 must be between 0.5 and 20.2 ({PFET_BINS})"),
    ("[ota.input]\nw_um = 5.0\nl_um = 2.0", "[ota.input]\nw_um = 5.0\nl_um = 20.21",
     f"ota.input.l_um = 20.21 must be between 0.5 and 20.2 ({NFET_BINS})"),
    ("[ota.source]\nw_um = 2.0", "[ota.source]\nw_um = 100.01",
     f"ota.source.w_um = 100.01 must be between 0.42 and 100 ({PFET_BINS})"),
    ("[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.5\npmos_w_um = 1.0\npmos_l_um = 0.5",
     "[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.5\npmos_w_um = 1.0\npmos_l_um = 20.21",
     f"logic.nand.pmos_l_um = 20.21 must be between 0.5 and 20.2 ({PFET_BINS})"),
    ("unit_w_um = 4.0", "unit_w_um = 30.01", f"capacitor.unit_w_um = 30.01 must be between 2 and 30 ({MIM_SIDES})"),
    ("unit_l_um = 4.5", "unit_l_um = 30.01", f"cmfb.unit_l_um = 30.01 must be between 2 and 30 ({MIM_SIDES})"),
])
def test_size_just_past_its_ceiling_names_it(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=re.escape(f"record.toml: {message}")):
        sizing.load(write(tmp_path, replaced(GOOD, (old, new))))


# 4 x 4 um units, 2 x 16 um2 a unit pair: 937 fit 30000 um2. 4.5 x 4.5 um CMFB units: 740. The input pair's
# 5 x 2 um gates on both sides: 1500. The tail's 2 x 4 um gates on one side: 3750.
@pytest.mark.parametrize("old, new, message", [
    ("cs1_units = 2", "cs1_units = 938", "capacitor.cs1_units = 938 must be between 1 and 937 (both sides' units of "
                                         "4 x 4 um within the core area of 30000 um2)"),
    ("cs2_units = 2", "cs2_units = 938", "capacitor.cs2_units = 938 must be between 1 and 937"),
    ("ci_units = 4", "ci_units = 938", "capacitor.ci_units = 938 must be between 1 and 937"),
    ("held_units = 2", "held_units = 741", "cmfb.held_units = 741 must be between 1 and 740 (both sides' units of "
                                           "4.5 x 4.5 um within the core area of 30000 um2)"),
    ("refresh_units = 1", "refresh_units = 741", "cmfb.refresh_units = 741 must be between 1 and 740"),
    ("[ota.input]\nw_um = 5.0\nl_um = 2.0\ncount = 2", "[ota.input]\nw_um = 5.0\nl_um = 2.0\ncount = 1501",
     "ota.input.count = 1501 must be between 1 and 1500 (both sides' gates of 5 x 2 um within the core area of "
     "30000 um2)"),
    ("[ota.input]\nw_um = 5.0\nl_um = 2.0\ncount = 2", "[ota.input]\nw_um = 5.0\nl_um = 2.0\ncount = 1000000",
     "ota.input.count = 1000000 must be between 1 and 1500"),
    ("[ota.tail]\nw_um = 2.0\nl_um = 4.0\ncount = 6", "[ota.tail]\nw_um = 2.0\nl_um = 4.0\ncount = 3751",
     "ota.tail.count = 3751 must be between 1 and 3750 (gates of 2 x 4 um within the core area of 30000 um2)"),
    ("dummy_ring = 1", "dummy_ring = 2",
     "capacitor.dummy_ring = 2 must be between 0 and 1 (the array generator draws one ring of dummies)"),
])
def test_count_just_past_its_ceiling_names_it(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=re.escape(f"record.toml: {message}")):
        sizing.load(write(tmp_path, replaced(GOOD, (old, new))))


def test_largest_legal_sizes_and_counts_pass(tmp_path):
    # 30 x 30 um units: 16 pairs fit 30000 um2. 100 x 20.2 um gates on both sides: 7.
    text = replaced(
        GOOD,
        ("unit_w_um = 4.0\nunit_l_um = 4.0\ncs1_units = 2\ncs2_units = 2\nci_units = 4",
         "unit_w_um = 30.0\nunit_l_um = 30.0\ncs1_units = 16\ncs2_units = 16\nci_units = 16"),
        ("[switch.sample]\nnmos_w_um = 0.42\nnmos_l_um = 0.5\npmos_w_um = 0.84\npmos_l_um = 0.5",
         "[switch.sample]\nnmos_w_um = 100.0\nnmos_l_um = 20.2\npmos_w_um = 100\npmos_l_um = 20.2"),
        ("[ota.input]\nw_um = 5.0\nl_um = 2.0\ncount = 2", "[ota.input]\nw_um = 100.0\nl_um = 20.2\ncount = 7"),
        ("[ota.tail]\nw_um = 2.0\nl_um = 4.0\ncount = 6", "[ota.tail]\nw_um = 2.0\nl_um = 4.0\ncount = 3750"),
        ("held_units = 2\nrefresh_units = 1", "held_units = 740\nrefresh_units = 740"),
    )
    record = sizing.load(write(tmp_path, text))
    assert record.capacitor == sizing.Capacitors(30.0, 30.0, 16, 16, 16, 1)
    assert record.switches["sample"] == sizing.Switch(100.0, 20.2, 100.0, 20.2)
    assert record.ota["input"] == sizing.DeviceGroup(100.0, 20.2, 7)
    assert record.ota["tail"].count == 3750
    assert (record.cmfb.held_units, record.cmfb.refresh_units) == (740, 740)


@pytest.mark.parametrize("old, key", [
    ("[switch.sample]\nnmos_w_um = 0.42", "switch.sample.nmos_w_um"),
    ("unit_w_um = 4.0", "capacitor.unit_w_um"),
    ("[ota.tail]\nw_um = 2.0\nl_um = 4.0", "ota.tail.l_um"),
    ("unit_w_um = 4.5", "cmfb.unit_w_um"),
])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e300"])
def test_value_that_is_not_finite_or_is_huge_names_key(tmp_path, old, key, value):
    new = old.rsplit("=", 1)[0] + f"= {value}"
    message = f"{key} = {value.replace('1e300', '1e+300')} "
    message += "must be between" if value == "1e300" else "is not a finite number"
    with pytest.raises(sizing.SizingError, match=re.escape(f"record.toml: {message}")):
        sizing.load(write(tmp_path, replaced(GOOD, (old, new))))


def test_core_area_is_the_locked_row(root):
    rows = tomllib.loads((root / "signoff/cp_integrator.limits.toml").read_text())["spec"]
    [row] = [row for row in rows if row["name"] == "core_area"]
    assert (row["max"], row["unit"]) == (sizing.CORE_AREA_UM2, "um2")


# KIT RANGES
@pytest.mark.parametrize("device", sizing.DEVICES.values())
def test_installed_kit_ranges(pdk_root, device):
    assert kit.device_range(device) == (0.42, 100.0, 0.5, 20.2)
    assert kit.mim_range() == (2.0, 30.0, 2.0, 30.0)


def card(name, wmin, wmax, lmin, lmax):
    return (f".model {name} nmos\n* parameters\n+ level = 54 lmin = {lmin}e-6 lmax = {lmax}e-6 wmin = {wmin}e-6\n"
            f"+ wmax = {wmax}e-6 rdswmin = 0.0\n+ vth0 = 0.8\n")


def make_kit(folder, binned, combined, mim="lmin 2.00 wmin 2.00 \\\n\t\tlmax 30.0 wmax 30.0 dc 0"):
    """A kit with the given pm3 model cards, the given cards inside each combined subcircuit, and a MiM generator."""
    spice = folder / "sky130A" / "libs.ref/sky130_fd_pr/spice"
    spice.mkdir(parents=True)
    models = folder / "sky130A" / kit.COMBINED_FETS
    models.parent.mkdir(parents=True)
    text = ".subckt sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b\n" + card("esd.0", 0.1, 5000, 0.1, 5000) + ".ends\n"
    for device in sizing.DEVICES.values():
        (spice / f"{device}__tt.pm3.spice").write_text(f".subckt {device} d g s b\n{binned}.ends {device}\n")
        text += f".subckt  {device}  d g s b  mult=1\n{combined}.ends {device}\n"
    models.write_text(text)
    magic = folder / "sky130A/libs.tech/magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.tcl").write_text(
        "proc sky130::sky130_fd_pr__cap_mim_m3_2_defaults {} {\n    return {lmax 99 wmax 99 lmin 1 wmin 1}\n}\n"
        f"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {{}} {{\n    return {{w 2.00 {mim}}}\n}}\n")
    (magic / "sky130A.tech").write_text(TECH_GRID.format(scale="10 nanometers", limit=5))
    return folder


# the GDS output style of a Magic technology file, as the kit's gives its grid
TECH_GRID = """tech
 sky130A
end

cifoutput
style gdsii
 scalefactor {scale}
 options calma-permissive-labels
 gridlimit {limit}
 layer CUT
style drc
 scalefactor 10 nanometers
 gridlimit 1
end
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PDK", "sky130A")
    return tmp_path / "kit"


NFET = sizing.DEVICES["nfet"]


@pytest.mark.parametrize("binned, combined", [
    ([(0.42, 1, 0.5, 2), (1, 100, 2, 100)], [(0.5, 1, 0.4, 20.2), (1, 1000, 0.4, 20.2)]),
    ([(0.5, 1, 0.4, 20.2), (1, 1000, 0.4, 20.2)], [(0.42, 1, 0.5, 2), (1, 100, 2, 100)]),
    ([(1, 100, 2, 100), (0.42, 1, 0.5, 2)], [(1, 1000, 0.4, 20.2), (0.5, 1, 0.4, 20.2)]),
])
def test_device_range_is_what_both_model_sets_cover(fake_kit, binned, combined):
    make_kit(fake_kit, "".join(card(f"a.{index}", *item) for index, item in enumerate(binned)),
             "".join(card(f"b.{index}", *item) for index, item in enumerate(combined)))
    assert kit.device_range(NFET) == (0.5, 100.0, 0.5, 20.2)


@pytest.mark.parametrize("binned, combined, where, message", [
    ("", card("b.0", 1, 2, 1, 2), "sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice", "no model bins"),
    (card("a.0", 1, 2, 1, 2), "* nothing\n", "models_fet.spice", "no model bins"),
    (card("a.0", 1, 2, 1, 2).replace("lmax", "lmux"), card("b.0", 1, 2, 1, 2),
     "sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice", "model a.0 has no lmax"),
    (card("a.0", 1, 2, 1, 2), card("b.0", 1, 2, 1, 2).replace("+ wmax", "* wmax"), "models_fet.spice",
     "model b.0 has no wmax"),
])
def test_kit_without_bins_names_the_file(fake_kit, binned, combined, where, message):
    make_kit(fake_kit, binned, combined)
    with pytest.raises(kit.KitError) as error:
        kit.device_range(NFET)
    assert re.fullmatch(rf"\S+/{re.escape(where)}: {message}", str(error.value))


def test_kit_without_a_model_file_or_subcircuit_names_the_file(fake_kit):
    make_kit(fake_kit, card("a.0", 1, 2, 1, 2), card("b.0", 1, 2, 1, 2))
    models = fake_kit / "sky130A" / kit.COMBINED_FETS
    models.write_text(models.read_text().replace(f".subckt  {NFET} ", ".subckt  other "))
    with pytest.raises(kit.KitError, match=rf"^{re.escape(str(models))}: no subcircuit {NFET}$"):
        kit.device_range(NFET)
    binned = fake_kit / "sky130A/libs.ref/sky130_fd_pr/spice" / f"{NFET}__tt.pm3.spice"
    binned.unlink()
    with pytest.raises(kit.KitError, match=rf"^{re.escape(str(binned))}: No such file or directory$"):
        kit.device_range(NFET)


@pytest.mark.parametrize("mim, message", [
    ("lmin 2.00 wmin 2.00 lmax 30.0 dc 0", "the sky130_fd_pr__cap_mim_m3_1 generator has no wmax"),
    ("lmin 2.00 wmin 2.00 lmax 30.0 wmax dc 0", "the sky130_fd_pr__cap_mim_m3_1 generator has no wmax"),
])
def test_kit_without_mim_sides_names_the_file(fake_kit, mim, message):
    make_kit(fake_kit, card("a.0", 1, 2, 1, 2), card("b.0", 1, 2, 1, 2), mim)
    with pytest.raises(kit.KitError, match=rf"^\S+/libs.tech/magic/sky130A.tcl: {message}$"):
        kit.mim_range()


def test_kit_without_the_mim_generator_names_the_file(fake_kit):
    make_kit(fake_kit, card("a.0", 1, 2, 1, 2), card("b.0", 1, 2, 1, 2))
    path = fake_kit / "sky130A/libs.tech/magic/sky130A.tcl"
    path.write_text(path.read_text().replace("cap_mim_m3_1_defaults", "cap_mim_m3_1_other"))
    with pytest.raises(kit.KitError, match=r"sky130A.tcl: no defaults of the sky130_fd_pr__cap_mim_m3_1 generator$"):
        kit.mim_range()
    path.unlink()
    with pytest.raises(kit.KitError, match=r"sky130A.tcl: No such file or directory$"):
        kit.mim_range()


def test_record_on_a_kit_without_bins_fails_on_one_line(fake_kit, tmp_path):
    make_kit(fake_kit, "", card("b.0", 1, 2, 1, 2))
    with pytest.raises(kit.KitError) as error:
        sizing.load(write(tmp_path, GOOD))
    assert str(error.value).endswith("__tt.pm3.spice: no model bins") and "\n" not in str(error.value)


# THE KIT'S GRID
def test_installed_kit_grid(pdk_root):
    assert kit.grid() == pytest.approx(0.005, rel=1e-12)


@pytest.mark.parametrize("scale, limit, grid", [("10 nanometers", 5, 0.005), ("1", 1, 0.01), ("10 nanometers", 10, 0.01)])
def test_grid_is_the_gds_styles_gridlimit_in_its_units(scale, limit, grid):
    assert kit.read_grid(TECH_GRID.format(scale=scale, limit=limit), "tech") == pytest.approx(grid, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (TECH_GRID.replace("cifoutput", "cifinput"), "no cifoutput section"),
    (TECH_GRID.replace("style gdsii", "style other"), "no cifoutput style gdsii"),
    (TECH_GRID.replace(" gridlimit {limit}\n", ""), "the gdsii style has no gridlimit"),
    (TECH_GRID.replace(" scalefactor {scale}\n", ""), "the gdsii style has no scalefactor"),
    (TECH_GRID.replace("{scale}", "10 angstroms"), "the gdsii style has no scalefactor"),
    (TECH_GRID.replace("{limit}", "0.001"), "a grid of 1e-06 um is outside 0.0001 to 0.1 um"),
    (TECH_GRID.replace("{limit}", "101"), "a grid of 0.101 um is outside 0.0001 to 0.1 um"),
])
def test_grid_of_a_garbled_tech_file_fails(text, message):
    with pytest.raises(kit.KitError, match=f"^tech: {message}"):
        kit.read_grid(text.format(scale="10 nanometers", limit=5), "tech")


@pytest.mark.parametrize("value, nearest", [(0.42, None), (0.425, None), (6.5, None), (100.0, None),
                                            (0.4234, (0.42, 0.425)), (0.4201, (0.42, 0.425)),
                                            (0.4249, (0.42, 0.425)), (6.501, (6.5, 6.505))])
def test_off_grid_gives_the_nearest_sizes(value, nearest):
    assert kit.off_grid(value, 0.005) == nearest


@pytest.mark.parametrize("section, key, value, message", [
    ("switch.sample", "nmos_w_um", "0.4234", "switch.sample.nmos_w_um = 0.4234 um is off the kit's grid of 0.005 um "
                                             "(nearest 0.42 or 0.425 um)"),
    ("switch.sample", "pmos_l_um", "0.501", "switch.sample.pmos_l_um = 0.501 um is off the kit's grid of 0.005 um "
                                            "(nearest 0.5 or 0.505 um)"),
    ("capacitor", "unit_w_um", "4.001", "capacitor.unit_w_um = 4.001 um is off the kit's grid"),
    ("ota.input", "l_um", "2.0001", "ota.input.l_um = 2.0001 um is off the kit's grid"),
])
def test_size_just_off_the_grid_fails(root, tmp_path, section, key, value, message):
    text = (root / "sizing/cp_integrator.toml").read_text()
    table = text.index(f"[{section}]\n")
    line = text.index(f"\n{key} = ", table) + 1
    end = text.index("\n", line)
    record = write(tmp_path, text[:line] + f"{key} = {value}" + text[end:])
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.load(record)


def test_sizes_on_the_grid_pass(root, tmp_path):
    text = (root / "sizing/cp_integrator.toml").read_text()
    old = "[switch.sample]\nnmos_w_um = 0.42\n"
    assert old in text
    record = sizing.load(write(tmp_path, text.replace(old, "[switch.sample]\nnmos_w_um = 0.425\n")))
    assert record.switches["sample"].nmos_w_um == 0.425
