import pytest

from figpump import sizing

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
    ("[ota.input]\nw_um = 5.0", "[ota.input]\nw_um = 0.41", "ota.input.w_um", "must be at least 0.42"),
    ("[ota.tail]\nw_um = 2.0\nl_um = 4.0", "[ota.tail]\nw_um = 2.0\nl_um = 0.49", "ota.tail.l_um",
     "must be at least 0.5"),
    ("[ota.sink]\nw_um = 2.0\nl_um = 4.0\ncount = 3", "[ota.sink]\nw_um = 2.0\nl_um = 4.0\ncount = 0",
     "ota.sink.count", "must be at least 1"),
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
     "must be at least 0.42"),
    ("[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.5", "[logic.nand]\nnmos_w_um = 0.84\nnmos_l_um = 0.49",
     "logic.nand.nmos_l_um", "must be at least 0.5"),
    ("unit_w_um = 4.5", "unit_w_um = 1.99", "cmfb.unit_w_um", "must be between 2 and 30"),
    ("unit_w_um = 4.5", "unit_w_um = 30.01", "cmfb.unit_w_um", "must be between 2 and 30"),
    ("held_units = 2", "held_units = 0", "cmfb.held_units", "must be at least 1"),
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
