import math
import re

import pytest

from figpump import behavioural as b
from figpump import equations as eq
from figpump import model, noise, spice
from conftest import BENCH_FIGURES, near, require_tool

NOISE_FIGURES = ("paper_cp in-band noise", "paper_conv in-band noise", "design_cp in-band noise differential")


@pytest.fixture(scope="session")
def values():
    return b.load_cases()


@pytest.fixture(scope="session")
def figures(values, tmp_path_factory, pytestconfig):
    """The whole bench, once, a deck a core; conftest prints its table at the end of the session."""
    require_tool("ngspice")
    measured = b.bench(values, tmp_path_factory.mktemp("behavioural"), jobs=b.cores())
    pytestconfig.stash[BENCH_FIGURES] = measured
    return {figure.name: figure for figure in measured}


def failed(figures, names):
    return [f"{name}: {figures[name].measured:.6g} against {figures[name].expected:.6g}" for name in names
            if not figures[name].passed]


@pytest.mark.ngspice
def test_every_figure_with_a_tolerance_is_within_it(figures):
    assert not b.failures(list(figures.values()))


# TIME CONSTANT
# Runs its own decks, so that the beta_swap fault can run it alone.
@pytest.mark.ngspice
@pytest.mark.parametrize("name", b.POLE_CASES)
def test_time_constant(values, tmp_path, name):
    require_tool("ngspice")
    case = values[name]
    measured = b.time_constant(case, tmp_path)
    expected = eq.time_constant(case.state(), case.gm)
    assert abs(measured / expected - 1) <= b.TAU_TOLERANCE, (measured, expected)


@pytest.mark.parametrize("name", b.POLE_CASES)
def test_time_constant_case_has_a_single_pole(values, name):
    case = values[name]
    series = 3 if case.kind == "cp" else 2
    assert series * case.ron * case.gm < 0.05
    assert case.gm * case.rout > 1e4


def test_time_constant_tolerance_catches_swapped_feedback_factors():
    # at k = 0.5 the swap moves beta from 0.8 to 0.667 (CP) and 0.667 to 0.8 (conventional)
    for kind, swapped in (("cp", 2 / 3), ("conv", 0.8)):
        state = eq.phase2(kind, 8e-12, eq.paper_ci(kind))
        moved = state.beta / swapped - 1
        assert abs(moved) > 3 * b.TAU_TOLERANCE


# COEFFICIENT
@pytest.mark.ngspice
def test_coefficients(figures):
    names = [name for name in figures if name.split()[0] in b.COEFFICIENT_CASES and "noise" not in name]
    assert len(names) == 6 * len(b.COEFFICIENT_CASES) + 2 * 3
    assert not failed(figures, names)


@pytest.mark.ngspice
def test_passive_gain_with_section5_parasitics(figures):
    # 10 % of 4 pF on each plate: 40 fF of switches and 100 fF on each top plate,
    # alpha1 = 8.14/8.28 = 0.98309, alpha2 = 8/8.28 = 0.96618
    assert figures["paper_cp_section5 alpha1"].expected == near(0.98309, rel=1e-4)
    assert figures["paper_cp_section5 alpha2"].expected == near(0.96618, rel=1e-4)
    assert not failed(figures, ["paper_cp_section5 alpha1", "paper_cp_section5 alpha2"])


@pytest.mark.ngspice
def test_shorted_split_capacitor_moves_only_the_full_scale_step(figures):
    assert not failed(figures, ["Cs2 shorted on one side, k", "Cs2 shorted on one side, k_in"])
    assert figures["Cs2 shorted on one side, k"].measured == pytest.approx(0.625, abs=0.015)
    assert figures["Cs2 shorted on one side, k_in"].measured == pytest.approx(0.5, abs=0.001)


def test_shorted_hand_calculation():
    # Cs1/Ci = 0.5: v = -0.5/2.75 a, o/2 = (1 + 1.25 * 0.5/2.75) a, k = o/(4 a) = 0.613636
    assert b.shorted_coefficient(0.5) == near(0.6136364, rel=1e-6)


@pytest.mark.ngspice
def test_swapped_clocks_change_the_coefficient(values, tmp_path):
    require_tool("ngspice")
    text = (b.DECKS / "coef.sp").read_text()
    assert "xclk p1 p2 clocks" in text
    case = values["paper_cp"]
    clean = b.coefficient(case, tmp_path / "clean")
    swapped = b.coefficient(case, tmp_path / "swapped", text.replace("xclk p1 p2 clocks", "xclk p2 p1 clocks"))
    for name in ("k_fd", "k_in_fd", "k_dac_fd"):
        assert abs(swapped[name] / clean[name] - 1) > 3 * b.COEFFICIENT_TOLERANCE, name


# NOISE
@pytest.mark.ngspice
def test_noise_against_the_network_model(figures):
    # N = 400 cycles: a variance within sqrt(2/400) = 7.1 %, so the tolerance of 3.5 spreads is 24.7 %
    assert b.NOISE_CYCLES == 400
    for name in NOISE_FIGURES:
        assert figures[name].tolerance == pytest.approx(3.5 * math.sqrt(2 / 400))
    assert not failed(figures, NOISE_FIGURES)


@pytest.mark.ngspice
def test_paper_example_against_table1(figures):
    assert not failed(figures, [f"{name} in-band noise against Table I" for name in ("paper_cp", "paper_conv")])


@pytest.mark.ngspice
def test_noise_tolerance_catches_a_factor_of_two(figures):
    for name in NOISE_FIGURES:
        figure = figures[name]
        for factor in (2.0, 0.5):
            moved = b.Figure(name, figure.expected * factor, figure.expected, figure.tolerance, figure.against)
            assert not moved.passed, (name, factor)


@pytest.mark.ngspice
def test_sampled_capacitor_gives_kt_over_c(figures, values):
    # kT/C = 1.380649e-23 * 300 / 100e-15 = 4.14195e-8 V2; the held samples keep nearly all of it
    case = values["sampled_rc"]
    assert b.sampled_rc_variance(case, b.period() / b.SAMPLED_STEPS) == near(4.14195e-8, rel=0.01)
    assert not failed(figures, ["kT/C sampled through a switch"])


@pytest.mark.ngspice
def test_static_phase2_ota_noise_against_dot_noise(figures):
    """The static check sees the OTA only: in phase 2 the switches give a few percent of this output noise."""
    figure = figures["static phase 2, OTA noise: transient"]
    assert abs(10 * math.log10(figure.measured / figure.expected)) <= b.STATIC_TOLERANCE_DB


@pytest.mark.ngspice
def test_dot_noise_agrees_with_the_network_model(figures, values):
    """.noise of the static deck against the Lyapunov variance of the output in phase 2, a second method."""
    case = values["design_cp"]
    integrating = case.circuit().integrating
    out = integrating.nodes.index("out")
    expected = eq.fluctuation(integrating, case.temp, "ota")[out, out]
    assert figures["static phase 2, OTA noise: transient"].expected == near(expected, rel=0.02)


@pytest.mark.ngspice
def test_output_spectrum_confirms_the_charge_estimator(figures):
    assert not failed(figures, ["long run: output spectrum in band"])


@pytest.mark.ngspice
def test_plain_output_increment_reads_high(figures):
    figure = figures["long run: output increment as if white"]
    assert 10 * math.log10(figure.measured / figure.expected) > 6


def test_noise_step_offsets():
    # p1 opens at 488.28125 - 5 + 0.05 ns = 483.33125 ns, which is 0.42109375 ns after a 0.48828125 ns sample
    first, second = b.offsets(b.period() / b.NOISE_STEPS)
    assert first == near(0.42109375e-9, rel=1e-9)
    assert second == near(first, rel=1e-9)


# CASES
def test_design_case_follows_the_model_design(values):
    # `figpump model design --cs1 100 --ci 200 --ron 14` as it was when the case was made: 14 kohm was the first
    # switch's, and the gate (30 fF) and CMFB load (75 fF) were typed defaults, before they came from the record
    case = values["design_cp"]
    defaults = model.DEFAULTS
    assert case.cs1 == near(100e-15)
    assert case.ci == near(200e-15)
    assert case.ron == near(14e3)
    assert case.parasitic["vg"] == near((30 + defaults["cwire"]) * 1e-15)
    plate = defaults["plate"] / 100
    assert case.parasitic["s1bot"] == near(plate * case.cs1)
    cload = 1e-13
    assert case.parasitic["out"] == near(cload + (75 + defaults["cout"]) * 1e-15 + plate * case.ci)


def test_load_cases_refuses_an_unknown_key(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text('[x]\nkind = "cp"\ncs1 = 1e-13\nci = 2e-13\nron = 1e3\ngm = 1e-5\nrout = 1e9\ntemp = 300\n'
                    'colour = 1\n')
    with pytest.raises(b.BenchError, match=r"\[x\] has unknown keys colour"):
        b.load_cases(path)


def test_load_cases_refuses_a_missing_key(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text('[x]\nkind = "cp"\ncs1 = 1e-13\nci = 2e-13\nron = 1e3\ngm = 1e-5\ntemp = 300\n')
    with pytest.raises(b.BenchError, match=r"\[x\] has no rout"):
        b.load_cases(path)


@pytest.mark.parametrize("key, value", [("ron", "0"), ("kind", '"nokit"'), ("rout", "-1"), ("ci", '"a"')])
def test_load_cases_refuses_a_bad_value(tmp_path, key, value):
    table = {"kind": '"cp"', "cs1": "1e-13", "ci": "2e-13", "ron": "1e3", "gm": "1e-5", "rout": "1e9",
             "temp": "300"}
    table[key] = value
    path = tmp_path / "values.toml"
    path.write_text("[x]\n" + "".join(f"{name} = {text}\n" for name, text in table.items()))
    with pytest.raises(b.BenchError, match=r"\[x\]"):
        b.load_cases(path)


CASE = '[x]\nkind = "cp"\ncs1 = 1e-13\nci = 2e-13\nron = 1e3\ngm = 1e-5\nrout = 1e9\ntemp = 300\n'


@pytest.mark.parametrize("extra, message", [
    ("parasitic = {s3top = 1e-15}", r"\[x\]: parasitic.s3top is not a node of the cp bench"),
    ("parasitic = {vg = -1e-15}", r"\[x\]: parasitic.vg = -1e-15 is not a capacitance"),
    ("parasitic = {vg = nan}", r"\[x\]: parasitic.vg = nan is not a capacitance"),
    ('parasitic = {vg = "a"}', r"\[x\]: parasitic.vg = 'a' is not a capacitance"),
    ("parasitic = 3", r"\[x\]: parasitic is not a table"),
    ("section5 = 0.1\nparasitic = {vg = 1e-15}", r"\[x\] has both parasitic and section5"),
])
def test_load_cases_refuses_a_bad_parasitic(tmp_path, extra, message):
    path = tmp_path / "values.toml"
    path.write_text(CASE + extra + "\n")
    with pytest.raises(b.BenchError, match=message):
        b.load_cases(path)


@pytest.mark.parametrize("fraction", ['"abc"', "true", "1.0", "10", "-0.1"])
def test_load_cases_refuses_a_section5_that_is_not_a_fraction(tmp_path, fraction):
    path = tmp_path / "values.toml"
    path.write_text(CASE + f"section5 = {fraction}\n")
    with pytest.raises(b.BenchError, match=r"\[x\]: section5 = .* is not a fraction of Cs1"):
        b.load_cases(path)


def test_load_cases_reads_a_section5_just_below_one(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text(CASE + "section5 = 0.99\n")
    assert b.load_cases(path)["x"].parasitic["s1bot"] == near(0.99e-13 + 2 * eq.PAPER_SWITCH_PARASITIC)


def test_project_values_hold_exactly_the_bench_cases(values):
    b.check_cases(values, "values.toml")


def test_a_missing_or_unused_case_is_refused(values):
    fewer = {name: case for name, case in values.items() if name != "sampled_rc"}
    with pytest.raises(b.BenchError, match="values.toml has no case sampled_rc, which the bench runs"):
        b.check_cases(fewer, "values.toml")
    more = values | {"mycase": values["paper_cp"]}
    with pytest.raises(b.BenchError, match="values.toml: the bench runs no case mycase"):
        b.check_cases(more, "values.toml")


def test_load_cases_refuses_a_stray_top_level_key(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text("seed = 3\n" + CASE)
    with pytest.raises(b.BenchError, match="values.toml: seed is not a table of element values"):
        b.load_cases(path)


def test_load_cases_reads_a_good_parasitic(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text(CASE + "parasitic = {vg = 1e-15, s2top = 2e-15}\n")
    assert b.load_cases(path)["x"].parasitic == {"vg": 1e-15, "s2top": 2e-15}


def test_load_cases_refuses_garbled_toml(tmp_path):
    path = tmp_path / "values.toml"
    path.write_text("[x\n")
    with pytest.raises(b.BenchError, match="values.toml"):
        b.load_cases(path)


# BAD RUNS
@pytest.mark.ngspice
def test_ngspice_error_names_deck_and_folder(values, tmp_path):
    require_tool("ngspice")
    text = (b.DECKS / "tau.sp").read_text().replace("xse in vcm", "xse in nowhere vcm vg out p1 p2 nosuchcell\n"
                                                    "xother in vcm")
    with pytest.raises(spice.SpiceError, match="tau in .*: ngspice failed") as caught:
        b.time_constant(values["pole_cp"], tmp_path, text)
    assert str(tmp_path) in str(caught.value)


@pytest.mark.ngspice
def test_failed_measure_fails(values, tmp_path):
    require_tool("ngspice")
    text = (b.DECKS / "tau.sp").read_text().replace("let spacing = 60n", "let spacing = 60u")
    with pytest.raises(spice.SpiceError, match="tau in"):
        b.time_constant(values["pole_cp"], tmp_path, text)


@pytest.mark.ngspice
def test_nan_fails(values, tmp_path):
    require_tool("ngspice")
    text = (b.DECKS / "tau.sp").read_text().replace('echo "tau = $&tau"', 'echo "tau = nan"')
    with pytest.raises(spice.SpiceError, match="tau is nan"):
        b.time_constant(values["pole_cp"], tmp_path, text)


@pytest.mark.ngspice
def test_missing_figure_fails(values, tmp_path):
    require_tool("ngspice")
    text = (b.DECKS / "tau.sp").read_text().replace('echo "tau = $&tau"', "")
    with pytest.raises(spice.SpiceError, match="no value for tau"):
        b.time_constant(values["pole_cp"], tmp_path, text)


def test_empty_output_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("")
    with pytest.raises(b.BenchError, match=f"noise_se in {tmp_path}: noise.txt holds no samples"):
        b._table(tmp_path, "noise_se", "noise.txt", ("time", "charge"))


def test_missing_column_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" time charge\n 0 0\n 1 1\n")
    with pytest.raises(b.BenchError, match="no column output"):
        b._table(tmp_path, "noise_se", "noise.txt", ("time", "charge", "output"))


def test_missing_ngspice_fails(values, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=f"tau in {tmp_path}: ngspice is not on PATH"):
        b.time_constant(values["pole_cp"], tmp_path)


def test_figure_just_past_its_tolerance_fails():
    assert b.Figure("x", 1.0999, 1.0, 0.1, "hand").passed
    assert not b.Figure("x", 1.1001, 1.0, 0.1, "hand").passed
    assert not b.Figure("x", 0.8999, 1.0, 0.1, "hand").passed
    assert not b.Figure("x", math.nan, 1.0, 0.1, "hand").passed


# REPORT
def columns(table):
    """The report's rows as cells by heading; cells are padded apart by at least two spaces."""
    header, *rows = [re.split(r" {2,}", line) for line in table.splitlines()]
    assert header == ["figure", "measured", "equation", "gap", "tolerance", "against", "verdict"]
    assert all(len(row) == len(header) for row in rows), rows
    return [dict(zip(header, row)) for row in rows]


def test_report_prints_each_tolerance_and_verdict():
    # V2 tolerances in dB: 10 log10(0.8) = -0.969, 10 log10(1.2) = +0.792, 10 log10(0.9) = -0.458,
    # 10 log10(1.1) = +0.414
    figures = [
        b.Figure("paper_cp in-band noise", 1.1e-11, 1.0e-11, 0.2, "network model, held samples", "V2"),
        b.Figure("paper_cp k fd", 0.5005, 0.5, 0.002, "network model"),
        b.Figure("pole_cp time constant", 2.08e-9, 2.0e-9, 0.05, "CL/(beta gm)", "s"),
        b.Figure("long run: output increment as if white", 4e-11, 1e-11, math.inf, "charge increment", "V2"),
        b.Figure("kT/C sampled through a switch", 6e-8, 4e-8, 0.1, "kT/C with held samples", "V2"),
        b.Figure("paper_conv k se", 0.51, 0.5, 0.002, "network model"),
    ]
    rows = columns(b.report(figures))
    assert [(row["figure"], row["tolerance"], row["verdict"]) for row in rows] == [
        ("paper_cp in-band noise", "-0.97/+0.79 dB", "pass"),
        ("paper_cp k fd", "0.2 %", "pass"),
        ("pole_cp time constant", "5.0 %", "pass"),
        ("long run: output increment as if white", "none", "report figure"),
        ("kT/C sampled through a switch", "-0.46/+0.41 dB", "FAIL"),
        ("paper_conv k se", "0.2 %", "FAIL"),
    ]


@pytest.mark.parametrize("measured, expected, gap, shown", [
    # 10 log10(1.1) = +0.414 dB; 10 log10(1/1.1) = -0.414 dB; 10 log10(2) = +3.010 dB
    (1.1e-11, 1.0e-11, "+0.41 dB", ("-109.59 dBV", "-110.00 dBV")),
    (1.0e-11, 1.1e-11, "-0.41 dB", ("-110.00 dBV", "-109.59 dBV")),
    (2.0e-11, 1.0e-11, "+3.01 dB", ("-106.99 dBV", "-110.00 dBV")),
])
def test_report_gap_of_a_power_figure_is_measured_over_expected_in_db(measured, expected, gap, shown):
    row, = columns(b.report([b.Figure("paper_cp in-band noise", measured, expected, 0.2, "x", "V2")]))
    assert row["gap"] == gap
    assert (row["measured"], row["equation"]) == shown


@pytest.mark.parametrize("measured, expected, gap", [(0.5005, 0.5, "+0.10 %"), (0.5, 0.5005, "-0.10 %"),
                                                     (2.1e-9, 2.0e-9, "+5.00 %")])
def test_report_gap_of_a_linear_figure_is_in_percent(measured, expected, gap):
    row, = columns(b.report([b.Figure("k", measured, expected, 0.01, "x", "s" if measured < 1e-6 else "")]))
    assert row["gap"] == gap


def test_clock_and_band_come_from_the_locked_limits():
    # fs 1.024 MHz and a 4 kHz band: OSR 128, a 976.5625 ns period, vfs 0.8 V
    assert b.limits().osr == pytest.approx(128)
    assert b.period() == near(976.5625e-9)
    assert b.limits().vfs == pytest.approx(0.8)


def test_noise_cases_have_their_coefficient_run():
    # a noise figure is referred to the input through the k_in that the coef deck measured on the same case
    assert all(name in b.COEFFICIENT_CASES for name, _ in b.NOISE_CASES)
