import math

import pytest

from figpump import equations as eq
from conftest import near

FF = 1e-15


# PAPER'S TABLES
@pytest.mark.parametrize("row", eq.table1(), ids=lambda row: row["kind"])
def test_table1_calculated_column(row):
    assert abs(row["equation_dbv"] - row["paper_calc_dbv"]) <= 0.3


@pytest.mark.parametrize("row", eq.table1(), ids=lambda row: row["kind"])
def test_table1_network_agrees_with_equation(row):
    assert row["network_dbv"] == pytest.approx(row["equation_dbv"], abs=0.01)


def test_table1_hand_calculation():
    # kT/Cs = 1.380649e-23 * 300 / 8e-12 = 5.17743e-10 V2, 3 Ron gm = 1.2,
    # factor 1 + 1/(1 + 1/1.2) + (4/3)/2.2 = 2.151515, over OSR 128: 8.70249e-12 V2 = -110.603 dBV
    noise = eq.closed_form_noise("cp", 8e-12, 8e-12, 200, 2e-3, 300)
    assert noise.sampled == near(5.17743e-10, rel=1e-5)
    assert noise.total == near(5.17743e-10 * 2.151515, rel=1e-5)
    assert noise.dbv(128) == pytest.approx(-110.603, abs=0.001)


@pytest.mark.parametrize("kind, series", [("cp", 3), ("conv", 2)])
def test_network_parts_match_equations(kind, series):
    """Each part apart, so that a swapped pair of parts would fail."""
    ci = eq.paper_ci(kind)
    cs1 = 4e-12 if kind == "cp" else 8e-12
    for gm in (0.5e-3, 2e-3, 8e-3):
        equation = eq.closed_form_noise(kind, 8e-12, ci, 200, gm, 300)
        network = eq.switched_noise(eq.circuit(kind, cs1, ci, 200, gm, 300), 300).noise
        for part in ("sampled", "switches", "ota"):
            assert getattr(network, part) == near(getattr(equation, part), rel=0.002), (gm, part)
    charges = eq.noise_charges(kind, 8e-12, 200, 2e-3, 300)
    x = series * 200 * 2e-3
    assert charges[1] / charges[0] == near(1 / (1 + 1 / x))
    assert charges[2] / charges[0] == near((4 / 3) / (1 + x))


def test_alpha_at_five_percent():
    alpha1, alpha2 = eq.passive_gain(1.0, 0.05, 0.05)
    assert alpha1 == pytest.approx(0.976, abs=0.002)
    assert alpha2 == pytest.approx(0.952, abs=0.002)


def test_alpha_from_network_charge():
    c = 4e-12
    parasitic = {"s1top": 0.05 * c, "s2top": 0.05 * c}
    result = eq.switched_noise(eq.circuit("cp", c, 2 * c, 200, 2e-3, 300, parasitic=parasitic), 300)
    assert result.k_in / 0.5 == pytest.approx(0.976, abs=0.002)
    assert result.k_dac / 0.5 == pytest.approx(0.952, abs=0.002)
    assert result.k == near(eq.full_scale_coefficient(c, 2 * c, 0.05 * c, 0.05 * c), rel=1e-4)


def test_charge_on_s2top_costs_twice_that_on_s1top():
    c = 100 * FF
    ideal = eq.full_scale_coefficient(c, 2 * c, 0.0, 0.0)
    loss_s1top = 1 - eq.full_scale_coefficient(c, 2 * c, 0.02 * c, 0.0) / ideal
    loss_s2top = 1 - eq.full_scale_coefficient(c, 2 * c, 0.0, 0.02 * c) / ideal
    assert loss_s1top == near(0.02 / 4, rel=0.02)
    assert loss_s2top == near(0.02 / 2, rel=0.02)


def test_table2_rises_and_lies_near_the_paper():
    rows = eq.table2()
    values = [row["network_dbv"] for row in rows]
    assert values == sorted(values)
    for row in rows:
        assert abs(row["network_dbv"] - row["paper_dbv"]) <= 0.5, row


@pytest.mark.parametrize("switch, expected", [
    (20 * FF, {"s1bot": 440, "s1top": 140, "s2top": 140, "s2bot": 440, "vg": 20}),
    (0.0, {"s1bot": 400, "s1top": 100, "s2top": 100, "s2bot": 400, "vg": 0}),
])
def test_table2_parasitic_by_node(switch, expected):
    # 10 % of 4 pF on each bottom plate and a quarter of that on each top plate, two switch terminals at
    # every plate node and one at the virtual ground
    parasitic = eq.table2_parasitic(0.1, c=4000 * FF, switch=switch)
    assert parasitic == {node: near(value * FF) for node, value in expected.items()}


# FEEDBACK FACTOR AND TIME CONSTANT
@pytest.mark.parametrize("kind, beta", [("cp", 0.8), ("conv", 2 / 3)])
def test_feedback_factor_at_half(kind, beta):
    cs = 8e-12
    state = eq.phase2(kind, cs, eq.paper_ci(kind, cs))
    assert state.beta == near(beta, rel=0.01)
    # tau = CL/(beta gm): Cs/(4 gm) for the CP integrator, Cs/gm for the conventional one
    expected = cs / (4 * 2e-3) if kind == "cp" else cs / 2e-3
    assert eq.time_constant(state, 2e-3) == near(expected, rel=0.01)


@pytest.mark.parametrize("k", [0.25, 0.5, 1.0])
def test_loading_follows_equations_3_and_4(k):
    cs = 1e-12
    cp = eq.phase2("cp", cs, eq.paper_ci("cp", cs, k))
    conv = eq.phase2("conv", cs, eq.paper_ci("conv", cs, k))
    assert cp.beta == near(2 / (k + 2))
    assert cp.cl == near(cs / 2 / (k + 2))
    assert conv.beta == near(1 / (k + 1))
    assert conv.cl == near(cs / (k + 1))


def test_coefficient_of_cp_at_equal_ci():
    assert eq.coefficient("cp", 200 * FF, 200 * FF) == near(0.5)
    assert eq.coefficient("conv", 200 * FF, 400 * FF) == near(0.5)


def test_required_gm_of_cp_is_a_quarter_at_equal_cs():
    cs, w3db = 1e-12, 2 * math.pi * 1e6
    cp = eq.required_gm(w3db, eq.phase2("cp", cs, eq.paper_ci("cp", cs)))
    conv = eq.required_gm(w3db, eq.phase2("conv", cs, eq.paper_ci("conv", cs)))
    assert cp / conv == near(0.25)


# SETTLING BUDGET
def plan_point(cin=30 * FF):
    loads = eq.Loads(cin=cin, cwire=5 * FF, cload=100 * FF, ccmfb=75 * FF, cout=10 * FF, plate=0.03)
    return eq.phase2("cp", 200 * FF, 200 * FF, loads)


def test_settling_budget_at_the_plan_point():
    state = plan_point()
    assert 350 * FF <= state.cl_over_beta <= 500 * FF

    # by hand: stack 50 fF; virtual ground 50 + 30 + 5 + 3 (Cs2 plate) = 88 fF;
    # output 100 + 75 + 10 + 6 (Ci plate) = 191 fF
    ci_with_output = 200 * 191 / (200 + 191)
    kick = 1.6 * 50 / (88 + ci_with_output)
    wrong_way = kick * 200 / 391
    slew = 1.6 * 50 / 200 + wrong_way
    cl = 191 + 200 * 88 / 288
    budget = eq.settling_budget(state, 0.8, 2e-4, 476e-9, 0.13)
    assert budget.kick == near(kick, rel=0.005)
    assert budget.wrong_way == near(wrong_way, rel=0.005)
    assert budget.charge == near(slew * cl * FF, rel=0.005)


def test_settling_budget_at_the_review_point():
    """R5 of the design review: a 99 fF input pair, 185 fF beside Ci on the output and 5 fF on the virtual
    ground give beta 0.565, CL/beta 480 fF, a 0.32 V kick, 0.17 V the wrong way and 0.57 V of slew on 272 fF."""
    state = eq.phase2("cp", 200 * FF, 200 * FF, eq.Loads(cin=99 * FF, cwire=5 * FF, cload=100 * FF, ccmfb=85 * FF))
    assert state.beta == pytest.approx(0.565, abs=0.002)
    assert state.cl_over_beta == near(480 * FF, rel=0.01)
    budget = eq.settling_budget(state, 0.8, 2e-4, 476e-9, 0.13)
    assert budget.kick == pytest.approx(0.32, abs=0.005)
    assert budget.wrong_way == pytest.approx(0.17, abs=0.005)
    assert budget.slew == pytest.approx(0.57, abs=0.005)
    assert state.cl == near(272 * FF, rel=0.01)
    # the plan's 10 uS and 51 ns at 0.02 %, from the window less about 77 ns of slew
    assert budget.gm == near(9.5e-6, rel=0.03)
    assert budget.tau == near(51e-9, rel=0.03)
    assert budget.t_slew == near(77e-9, rel=0.1)


def test_settling_meets_the_target_in_the_window():
    state = plan_point()
    budget = eq.settling_budget(state, 0.8, 2e-4, 476e-9, 0.13)
    assert budget.t_slew + budget.tau * math.log(budget.linear / budget.error) == near(476e-9, rel=1e-9)


def test_settling_without_slewing():
    state = plan_point()
    budget = eq.settling_budget(state, 0.8, 2e-4, 476e-9, 2.0)
    assert budget.t_slew == 0
    assert budget.tau * math.log(budget.slew / budget.error) == near(476e-9, rel=1e-9)


def test_conventional_step_is_half_the_cp_plate_step():
    cp = eq.settling_budget(plan_point(), 0.8, 2e-4, 476e-9, 0.13)
    conv = eq.settling_budget(eq.phase2("conv", 200 * FF, 400 * FF), 0.8, 2e-4, 476e-9, 0.13)
    assert (cp.bottom_step, conv.bottom_step) == (1.6, 0.8)
    assert cp.final == near(0.4) and conv.final == near(0.4)


def test_window_of_the_clocks():
    # 488.28 ns half period, less 5 ns of non-overlap at each end and 2 ns from p2 to p2d
    assert eq.Clocking(1.024e6).window == near(476.28e-9, rel=1e-5)


def test_middle_node_load_on_the_stack():
    c, cmid = 100 * FF, 10 * FF
    state = eq.phase2("cp", 2 * c, 2 * c, cmid=cmid)
    # Cs2 in series with Cs1 + cmid: 100 * 110 / 210 = 52.38 fF, and 100/110 of a plate step reaches it
    assert state.stack == near(100 * 110 / 210 * FF)
    assert state.divider == near(100 / 110)
    assert eq.phase2("cp", 2 * c, 2 * c).stack == near(50 * FF)


def test_settling_budget_with_a_middle_node_load():
    state = eq.phase2("cp", 200 * FF, 200 * FF, eq.Loads(cload=100 * FF), cmid=10 * FF)
    budget = eq.settling_budget(state, 0.8, 2e-4, 476e-9, 0.13)

    # by hand: 100/110 of the 1.6 V plate step reaches a stack of 100 * 110 / 210 = 1100/21 fF, and Ci in
    # series with the load is 200/3 = 1400/21 fF, so the kick is 1.6 * (10/11) * 1100/2500 = 0.64 V
    assert budget.kick == near(0.64, rel=1e-9)
    assert budget.wrong_way == near(0.64 * 200 / 300, rel=1e-9)
    assert budget.final == near(1.6 * (10 / 11) * (1100 / 21) / 200, rel=1e-9)


# SWITCHED NETWORK
def test_islands_share_charge():
    phase = eq.Phase(("a", "b"), (("a", "0", 1e-12), ("b", "0", 3e-12)), (("a", "b", 1e3),))
    charge = eq.island_charges(phase, {"a": 1.0, "b": 0.0})
    assert list(eq.settle(phase, charge, {})) == near([0.25, 0.25])


def test_rc_fluctuation_is_kt_over_c():
    phase = eq.Phase(("a",), (("a", "0", 1e-12),), (("a", "vin", 1e3),))
    covariance = eq.fluctuation(phase, 300, "switches")
    assert covariance[0, 0] == near(eq.BOLTZMANN * 300 / 1e-12, rel=1e-4)


RC = eq.Phase(("a",), (("a", "0", 1e-12),), (("a", "vin", 1e3),))


def test_held_samples_at_a_sample_time():
    # x(k+1) = Phi x(k) + (1 - Phi) w(k) with Phi = exp(-h/tau) and w of variance 2kTR/h gives
    # kT/C tanh(x)/x with x = h/(2 tau); tau = 1 ns, h = 0.5 ns: tanh(0.25)/0.25 = 0.979674. The network
    # model's capacitance floor moves these by 1e-5.
    covariance = eq.fluctuation(RC, 300, "switches", 0.5e-9)
    assert covariance[0, 0] == near(eq.BOLTZMANN * 300 / 1e-12 * 0.979674, rel=1e-5)


def test_held_samples_between_sample_times():
    # half a step after a sample: Phi(t)^2 P + (1 - Phi(t))^2 2kTR/h
    step, kt = 0.5e-9, eq.BOLTZMANN * 300
    at_sample = kt / 1e-12 * math.tanh(0.25) / 0.25
    decay = math.exp(-0.25)
    expected = decay ** 2 * at_sample + (1 - decay) ** 2 * 2 * kt * 1e3 / step
    assert eq.fluctuation(RC, 300, "switches", step, step / 2)[0, 0] == near(expected, rel=1e-4)


def test_held_samples_approach_white_noise():
    white = eq.fluctuation(RC, 300, "switches")[0, 0]
    assert eq.fluctuation(RC, 300, "switches", 1e-11)[0, 0] == near(white, rel=1e-4)


def test_held_samples_lower_the_paper_cp_noise():
    circuit = eq.circuit("cp", 4e-12, 8e-12, 200, 2e-3, 300)
    white = eq.switched_noise(circuit, 300).noise.total
    held = eq.switched_noise(circuit, 300, 0.5e-9, (0.25e-9, 0.25e-9)).noise.total
    assert 0.8 < held / white < 0.95


def test_smallest_cs_of_the_noise_row():
    # 2 kT (7/3) / (OSR vn^2) at 27 C, 128 and 150 uV: the plan's 6.7 fF per side
    assert eq.smallest_cs(150e-6, 128, 300.15) == near(6.71e-15, rel=0.005)


def test_equal_noise_conventional_has_the_cp_noise():
    specification = project_specification()
    clocking = eq.Clocking(specification.fs)
    loads = eq.Loads(cin=30 * FF, cwire=5 * FF, cload=100 * FF, ccmfb=75 * FF, cout=10 * FF, plate=0.03)
    cp = eq.Design("cp", 200 * FF, 200 * FF, loads, 14e3, 0.13)
    conventional = eq.equal_noise_conventional(cp, specification, 2e-4, clocking)
    assert eq.evaluate(conventional, specification, 2e-4, clocking)[3] == near(
        eq.evaluate(cp, specification, 2e-4, clocking)[3], rel=1e-6)
    assert conventional.ci == near(2 * conventional.cs)


def project_specification():
    from figpump import spec
    return spec.Specification(None, 150e-6, 4e3, 1.024e6, 300.15, 100 * FF, 0.8, 1e-3)


def test_design_noise_by_hand():
    """With nothing beside the integrating capacitors the design's noise is equation (10), differential."""
    specification = project_specification()
    design = eq.Design("cp", 200 * FF, 200 * FF, eq.Loads(), 14e3, 0.13)
    _, settling, _, differential = eq.evaluate(design, specification, 2e-4, eq.Clocking(specification.fs))
    x = 3 * 14e3 * settling.gm
    factor = 1 + 1 / (1 + 1 / x) + (4 / 3) / (1 + x)
    # kT/Cs = 1.380649e-23 * 300.15 / 200e-15 = 2.07200e-8 V2, both sides, over OSR 128
    assert differential == near(2 * 2.07200e-8 * factor / 128, rel=0.002)


def test_design_places_its_loads():
    loads = eq.Loads(cin=30 * FF, cwire=5 * FF, cload=100 * FF, ccmfb=75 * FF, cout=10 * FF, plate=0.03)
    design = eq.Design("cp", 200 * FF, 200 * FF, loads, 14e3, 0.13, {"s1top": 2 * FF, "s2top": 1 * FF})
    grounded = {a: farads for a, b, farads in design.circuit(1e-5, 300).integrating.capacitors if b == "0"}
    expected = {"vg": 35, "out": 191, "s1bot": 3, "s2bot": 3, "s1top": 2, "s2top": 1}
    assert grounded == {node: near(value * FF) for node, value in expected.items()}
    conventional = eq.Design("conv", 200 * FF, 400 * FF, loads, 14e3, 0.13)
    grounded = {a: farads for a, b, farads in conventional.circuit(1e-5, 300).integrating.capacitors if b == "0"}
    assert grounded == {node: near(value * FF) for node, value in {"vg": 35, "out": 197, "sbot": 6}.items()}


# BAD INPUT
@pytest.mark.parametrize("call, name", [
    (lambda: eq.phase2("cp", -1e-15, 1e-13), "Cs"),
    (lambda: eq.phase2("cp", 1e-13, 0.0), "Ci"),
    (lambda: eq.Loads(cin=-1e-15), "cin"),
    (lambda: eq.closed_form_noise("cp", 8e-12, 8e-12, 0.0, 2e-3, 300), "Ron"),
    (lambda: eq.closed_form_noise("conv", 8e-12, 8e-12, 200, 0.0, 300), "gm"),
    (lambda: eq.circuit("cp", 1e-13, 1e-13, 0.0, 1e-5, 300), "Ron"),
    (lambda: eq.circuit("cp", 1e-13, 1e-13, 1e3, 1e-5, 300, parasitic={"s2top": -1e-15}), "s2top"),
    (lambda: eq.circuit("cp", 1e-13, 1e-13, 1e3, 1e-5, 300, parasitic={"middle": 1e-15}), "middle"),
    (lambda: eq.passive_gain(1.0, float("nan"), 0.0), "Ca"),
    (lambda: eq.coefficient("unknown", 1e-13, 1e-13), "unknown"),
    (lambda: eq.Clocking(1e9).window, "window"),
    (lambda: eq.fluctuation(eq.circuit("cp", 1e-13, 1e-13, 1e3, 1e-5, 300).sampling, 300, "switch"), "switch"),
    (lambda: eq.fluctuation(RC, 300, "switches", 0.0), "noise step"),
    (lambda: eq.fluctuation(RC, 300, "switches", 1e-9, -1e-10), "noise offset"),
])
def test_bad_input_names_it(call, name):
    with pytest.raises(eq.ModelError, match=name):
        call()
