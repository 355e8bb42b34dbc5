"""The cm bench: its arithmetic, and the deck on an ideal stand-in against a period-by-period model of it."""

import math
import statistics
import subprocess

import pytest

from conftest import CASES, ROOT, bench_with, require_tool
from figpump import cm, spice, window

# STAND-IN
# the values of tests/cases/cm_stand_in.spice and of benches/cm.sp
K, CM_MV, GATE_MV = 0.5, 7.0, -0.4
VFS, VIN = 0.8, 0.13 * 0.8
SETTLED, AFTER, STEP_MV = 16, 6, 20.0


def printed(p1=None, p2=None, gate=None, **singles):
    """Figures as benches/cm.sp prints them, a converged run by default."""
    periods = SETTLED + AFTER
    after = [-STEP_MV * (2 / 3) ** j for j in range(AFTER)]
    figures = {
        "p1_cm_mv": p1 if p1 is not None else [5.0] * SETTLED + [5.0 + value for value in after],
        "p2_cm_mv": p2 if p2 is not None else [2.0] * periods,
        "cmfb_mv": gate if gate is not None else [-0.3] * periods,
        "outp_high_mv": [300.0], "outp_low_mv": [-250.0], "outn_high_mv": [280.0], "outn_low_mv": [-260.0],
        "vcm_step_mv": [STEP_MV], "step_period": [float(SETTLED)],
    }
    figures.update({name: [value] for name, value in singles.items()})
    return figures


def corner_window(high=500.0, low=600.0):
    return window.Window(gain_high_db=70, gain_low_db=72, headroom_high_mv=high / 0.8 + 400,
                         headroom_low_mv=low / 0.8 + 400, window_high_mv=high, window_low_mv=low, balance_mv=-0.3)


# RATIO
def test_ratio_of_a_geometric_decay():
    assert cm.follow_ratio([-20 * 0.7 ** j for j in range(6)]) == pytest.approx(0.7, abs=1e-12)


def test_ratio_of_a_common_mode_that_never_follows():
    assert cm.follow_ratio([-20.0] * 6) == pytest.approx(1.0)


def test_ratio_of_a_common_mode_that_follows_at_once():
    assert cm.follow_ratio([0.0] * 6) == 0.0


def test_ratio_needs_two_periods():
    with pytest.raises(cm.CmError, match="two periods"):
        cm.follow_ratio([-20.0])


# PARSING
def test_parse_takes_the_periods_and_extremes():
    run = cm.parse_run(printed())
    assert run.step_period == SETTLED
    assert len(run.p1_cm_mv) == SETTLED + AFTER
    assert (run.high_mv, run.low_mv) == (300.0, -260.0)


@pytest.mark.parametrize("p_high, n_high, p_low, n_low", [(300, 280, -250, -260), (280, 300, -260, -250)])
def test_extremes_are_the_outer_of_both_outputs_in_either_order(p_high, n_high, p_low, n_low):
    run = cm.parse_run(printed(outp_high_mv=p_high, outn_high_mv=n_high, outp_low_mv=p_low, outn_low_mv=n_low))
    assert (run.high_mv, run.low_mv) == (300, -260)


def test_missing_figure_fails():
    figures = printed()
    del figures["outn_low_mv"]
    with pytest.raises(cm.CmError, match="no value for outn_low_mv"):
        cm.parse_run(figures)


@pytest.mark.parametrize("name, value", [("outp_high_mv", 3600.1), ("outn_low_mv", -3600.1)])
def test_level_past_the_largest_supply_fails(name, value):
    with pytest.raises(cm.CmError, match=f"{name} = .* is outside"):
        cm.parse_run(printed(**{name: value}))


def test_level_at_the_largest_supply_passes():
    assert cm.parse_run(printed(outp_high_mv=3600.0)).high_mv == 3600.0


def test_period_past_the_ceiling_fails():
    periods = SETTLED + AFTER
    with pytest.raises(cm.CmError, match="p1_cm_mv = 3601 is outside"):
        cm.parse_run(printed(p1=[3601.0] + [0.0] * (periods - 1)))


@pytest.mark.parametrize("step_period", [0, SETTLED + AFTER - cm.FIT_PERIODS + 1, 16.5])
def test_step_period_out_of_range_fails(step_period):
    with pytest.raises(cm.CmError, match="step_period"):
        cm.parse_run(printed(step_period=step_period))


def test_step_period_at_its_ceiling_passes():
    assert cm.parse_run(printed(step_period=SETTLED + AFTER - cm.FIT_PERIODS)).step_period == SETTLED


@pytest.mark.parametrize("step", [0.99, 100.01, -100.01])
def test_step_of_vcm_out_of_range_fails(step):
    with pytest.raises(cm.CmError, match="vcm_step_mv"):
        cm.parse_run(printed(vcm_step_mv=step))


def test_unequal_counts_of_periods_fail():
    with pytest.raises(cm.CmError, match="have 22, 21, 22 values"):
        cm.parse_run(printed(p2=[2.0] * 21))


def test_single_figure_printed_twice_fails():
    figures = printed()
    figures["outp_high_mv"] = [300.0, 310.0]
    with pytest.raises(cm.CmError, match="outp_high_mv printed 2 times"):
        cm.parse_run(figures)


# SPREAD
def test_spread_of_forty_copies():
    values = [(-1) ** index * 2.0 for index in range(cm.COPIES)]
    assert cm.spread(values) == pytest.approx(2.0 * math.sqrt(40 / 39))


@pytest.mark.parametrize("count", [cm.COPIES - 1, cm.COPIES + 1])
def test_spread_needs_every_copy(count):
    with pytest.raises(cm.CmError, match=f"{count} values of balance_mv"):
        cm.spread([0.0] * count)


def test_spread_value_past_the_ceiling_fails():
    with pytest.raises(cm.CmError, match="balance_mv = 3601"):
        cm.spread([0.0] * (cm.COPIES - 1) + [3601.0])


# MARGINS
@pytest.mark.parametrize("p1, p2", [(5.0, 2.0), (2.0, 5.0)])
def test_window_margins_take_the_outer_offset_in_either_order(p1, p2):
    periods = SETTLED + AFTER
    run = cm.parse_run(printed(p1=[p1] * periods, p2=[p2] * periods))
    result = cm.figures(run, corner_window(), sigma_mv=4.0)
    assert result["window_margin_high_mv"] == pytest.approx(500 - (5 + 12))
    assert result["window_margin_low_mv"] == pytest.approx(600 - (12 - 2))


def test_negative_offsets_use_the_lower_side():
    periods = SETTLED + AFTER
    run = cm.parse_run(printed(p1=[-30.0] * periods, p2=[-10.0] * periods))
    result = cm.figures(run, corner_window(high=50, low=40), sigma_mv=4.0)
    assert result["window_margin_high_mv"] == pytest.approx(50 - (-10 + 12))
    assert result["window_margin_low_mv"] == pytest.approx(40 - (12 + 30))
    assert result["window_margin_low_mv"] < 0


def test_headroom_margins_by_hand():
    result = cm.figures(cm.parse_run(printed()), corner_window(), sigma_mv=4.0)
    assert result["headroom_margin_high_mv"] == pytest.approx(500 / 0.8 + 400 - 300)
    assert result["headroom_margin_low_mv"] == pytest.approx(600 / 0.8 + 400 - 260)


def test_offsets_and_ratio_are_read_before_and_after_the_step():
    result = cm.figures(cm.parse_run(printed()), corner_window(), sigma_mv=4.0)
    assert (result["offset_p1_mv"], result["offset_p2_mv"], result["cmfb_mv"]) == (5.0, 2.0, -0.3)
    assert result["ratio"] == pytest.approx(2 / 3)


# DECK ON THE STAND-IN
def stand_in(folder, old=None, new=None):
    text = (CASES / "cm_stand_in.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = folder / "cm_stand_in.spice"
    path.write_text(text)
    return path


def deck_on(case, folder):
    require_tool("ngspice")
    printed = spice.run(bench_with(ROOT, "cm.sp", case), folder, "cm", expect=cm.CM_FIGURES)
    return cm.parse_run(printed)


def model(cm_mv=CM_MV, ratio=2 / 3):
    """Period by period, the stand-in's common mode and differential state less vcm at the end of each phase,
    and the outer levels of each output, in mV."""
    x, c, d = 0.0, 0.0, False
    ends1, ends2, levels = [], [], []
    for period in range(SETTLED + AFTER):
        if period == SETTLED:
            c -= STEP_MV
            levels += [c + x / 2, c - x / 2]
        ends1.append(c)
        # the common mode shares its charge on p2, 2 ns before the differential state starts to move on p2d
        c = ratio * c + (1 - ratio) * cm_mv
        levels += [c + x / 2, c - x / 2]
        dac = VFS if d else -VFS
        x += 1e3 * K * (VIN - dac)
        levels += [c + x / 2, c - x / 2]
        ends2.append(c)
        d = x > 0
    return ends1, ends2, max(levels), min(levels)




@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm")
    return deck_on(stand_in(folder), folder / "run")


@pytest.mark.ngspice
def test_stand_in_follows_the_model_period_by_period(nominal):
    ends1, ends2, high, low = model()
    assert nominal.p1_cm_mv == pytest.approx(ends1, abs=0.01)
    assert nominal.p2_cm_mv == pytest.approx(ends2, abs=0.01)
    assert nominal.high_mv == pytest.approx(high, abs=0.5)
    assert nominal.low_mv == pytest.approx(low, abs=0.5)


@pytest.mark.ngspice
def test_stand_in_figures(nominal):
    result = cm.figures(nominal, corner_window(), sigma_mv=0.0)
    ends1, ends2, _, _ = model()
    assert result["offset_p1_mv"] == pytest.approx(ends1[SETTLED - 1], abs=0.01)
    assert result["offset_p2_mv"] == pytest.approx(ends2[SETTLED - 1], abs=0.01)
    assert abs(result["offset_p1_mv"] - CM_MV) < 0.02
    assert result["cmfb_mv"] == pytest.approx(GATE_MV, abs=1e-6)
    assert result["ratio"] == pytest.approx(2 / 3, abs=0.002)


@pytest.mark.ngspice
@pytest.mark.parametrize("held, refresh", [("3p", "1p"), ("1p", "1p")])
def test_ratio_is_held_over_held_and_refresh(tmp_path, held, refresh):
    case = stand_in(tmp_path, "held=2p refresh=1p", f"held={held} refresh={refresh}")
    run = deck_on(case, tmp_path / "run")
    expected = float(held[0]) / (float(held[0]) + float(refresh[0]))
    assert cm.figures(run, corner_window(), 0.0)["ratio"] == pytest.approx(expected, abs=0.003)


@pytest.mark.ngspice
def test_negative_offset_reads_negative(tmp_path):
    run = deck_on(stand_in(tmp_path, "cm=7m", "cm=-9m"), tmp_path / "run")
    result = cm.figures(run, corner_window(), 0.0)
    ends1, ends2, _, _ = model(cm_mv=-9)
    assert result["offset_p1_mv"] == pytest.approx(ends1[SETTLED - 1], abs=0.01)
    assert result["window_margin_low_mv"] == pytest.approx(600 + min(ends1[SETTLED - 1], ends2[SETTLED - 1]),
                                                           abs=0.002)


@pytest.mark.ngspice
def test_dead_refresh_never_follows(tmp_path):
    run = deck_on(stand_in(tmp_path, "srefresh_out r c p2 vss clocked", "srefresh_out r c vss vss clocked"),
                  tmp_path / "run")
    assert cm.figures(run, corner_window(), 0.0)["ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.ngspice
def test_stand_in_without_cmfb_fails(tmp_path):
    case = stand_in(tmp_path, "vcmfb cmfb cmref {gate}", "vcmfb gate_node cmref {gate}")
    with pytest.raises(spice.SpiceError):
        deck_on(case, tmp_path / "run")


# SPREAD AGAINST SIGNOFF'S SAMPLES
@pytest.mark.ngspice
def test_spread_of_the_copies_against_signoff_samples(root, tmp_path):
    # Two estimates of one sigma from 40 samples each differ by about 16 % (one sigma of their ratio), so the
    # band of 2/3 to 3/2 holds them and still fails a factor of 2.
    require_tool("signoff")
    result = subprocess.run(["signoff", "sim", "signoff/cp_integrator.toml", "ota", "--corner", "tt",
                             "--samples", str(cm.COPIES)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    logs = sorted((root / "build/signoff/cp_integrator.sim.ota/spec/ota").glob("tt_sample_*/run.log"))
    assert len(logs) == cm.COPIES
    samples = [spice.parse_figures(log.read_text(), str(log))["balance_mv"][0] for log in logs]

    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{spice.kit_models('tt')}\n.temp 27\n.param vdd=3.3\n.option seed=1\n")
    run = tmp_path / "run"
    run.mkdir()
    inputs = window.Inputs(header, root / "cells/cp_ota.spice", run, {})
    copies = cm.replica_spread(inputs, run / "spread")
    assert 2 / 3 < copies / statistics.stdev(samples) < 3 / 2


# COMMAND
def command_environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cm_stand_in.spice").read_text() + (CASES / "ota_swing.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_CLOAD": "1e-13", "SIGNOFF_VFS": "0.8"}


@pytest.mark.ngspice
def test_command_on_stand_ins(tmp_path, capsys):
    require_tool("ngspice")
    assert cm.main(command_environment(tmp_path)) == 0
    result = spice.parse_figures(capsys.readouterr().out)
    ends1, ends2, high, low = model()
    # the swing stand-in reaches 60 dB at 700 mV above and 900 mV below vcm and has no mismatch
    assert result["spread_mv"] == [0.0]
    assert result["window_high_mv"][0] == pytest.approx(240, abs=2)
    assert result["headroom_margin_high_mv"][0] == pytest.approx(700 - high, abs=2)
    assert result["headroom_margin_low_mv"][0] == pytest.approx(900 + low, abs=2)
    assert result["window_margin_high_mv"][0] == pytest.approx(240 - max(ends1[SETTLED - 1], ends2[SETTLED - 1]),
                                                               abs=2)
    assert result["ratio"][0] == pytest.approx(2 / 3, abs=0.002)


def test_command_without_netlist_fails_in_one_line(tmp_path, capsys):
    environment = command_environment(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    assert cm.main(environment) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "SIGNOFF_NETLIST is not set" in error
