import math

import numpy as np
import pytest

from didtra_model.closed_form import (circuit_gamma, cp0_shift_pct, dvo, normalised_dvo,
                                      paper_normalised_dvo, ratio_15_80, swing, thermal_voltage,
                                      ts_ratio, worst_shift_pct)
from didtra_model.sizing import CORNERS, Design, Targets, evaluate, main, ratio_spread, size

DESIGN = dict(cs=10.0, cx=200.0, cr=25.0, cp1=50.0)


# KNOWN ANSWERS

def test_paper_curve_by_hand():
    assert paper_normalised_dvo(1.0, 1.5, 0.5) == pytest.approx(1 - 0.5 / 2 ** 2.5, abs=1e-12)
    assert paper_normalised_dvo(1.0, 1.5, 0.5) == pytest.approx(0.911612, abs=1e-6)
    assert paper_normalised_dvo(2.0, 1.5, 0.5) == pytest.approx(0.967925, abs=1e-6)  # 1 - 0.5/15.588457
    assert paper_normalised_dvo(0.0, 1.5, 0.5) == pytest.approx(0.5, abs=1e-12)


def test_unequal_nodes_by_hand():
    # (200/250)^2.5 = 0.64 sqrt(0.8) = 0.572433
    assert normalised_dvo(250.0, 200.0, 1.5, 0.5) == pytest.approx(0.713783, abs=1e-6)

    # C1 = 15 + 30 + 10 + 200 = 255, C2 = 25 + 10 + 200 = 235, dQ/Cp1 = 10 * 1.8 / 50 = 0.36 V,
    # gamma = 235/285 = 0.824561 and (235/255)^2.5 = 0.815303
    assert dvo(15.0, 30.0, **DESIGN, vdd=1.8) == pytest.approx(0.36 * 0.327732, abs=1e-6)


def test_equal_nodes_reduce_to_paper():
    cp0 = 30.0
    for cf_over_cp0 in np.geomspace(0.01, 10.0, 41):
        ours = normalised_dvo(cf_over_cp0 * cp0 + cp0, cp0, 1.5, 0.5)
        assert ours == pytest.approx(paper_normalised_dvo(cf_over_cp0, 1.5, 0.5), rel=1e-12)
        for alpha, gamma in ((1.0, 0.2), (2.0, 0.9)):
            ours = normalised_dvo(cf_over_cp0 * cp0 + cp0, cp0, alpha, gamma)
            assert ours == pytest.approx(paper_normalised_dvo(cf_over_cp0, alpha, gamma), rel=1e-12)


def test_dvo_scales_with_charge():
    base = dvo(15.0, 30.0, **DESIGN, vdd=1.8)
    assert swing(10.0, 50.0, 1.8) == pytest.approx(0.36, abs=1e-12)
    assert dvo(15.0, 30.0, **DESIGN, vdd=3.6) == pytest.approx(2 * base, rel=1e-12)
    assert dvo(80.0, 30.0, **DESIGN, vdd=1.8) > base


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)
    assert thermal_voltage(0.0) == pytest.approx(0.023539, abs=1e-6)


# CONVERTER

def test_ts_ratio_known_answer():
    expected = 0.7 * 0.1 / (1.4 * 0.0258649)  # Vt = 8.617333e-5 * 300.15
    assert math.log(ts_ratio(0.0, 0.1, 0.7, 1.4, 27.0)) == pytest.approx(expected, rel=1e-5)


def test_ratio_direction_and_swap():
    low = dvo(15.0, 30.0, **DESIGN, vdd=1.8)
    high = dvo(80.0, 30.0, **DESIGN, vdd=1.8)
    forward = math.log(ts_ratio(low, high, 0.6))
    backward = math.log(ts_ratio(high, low, 0.6))
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12)
    assert ratio_15_80(**DESIGN, vdd=1.8, k=0.6) == pytest.approx(math.exp(forward), rel=1e-12)
    wider = math.log(ratio_15_80(**DESIGN, vdd=1.8, k=0.6, cf_high=100.0))
    assert wider > forward


def test_doubling_k_doubles_log_ratio():
    single = math.log(ratio_15_80(**DESIGN, vdd=1.8, k=0.4))
    double = math.log(ratio_15_80(**DESIGN, vdd=1.8, k=0.8))
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_log_ratio_scales_as_vdd_over_t():
    reference = math.log(ratio_15_80(**DESIGN, vdd=1.8, k=0.6, temp_c=27.0))
    cold_high = math.log(ratio_15_80(**DESIGN, vdd=1.98, k=0.6, temp_c=0.0))
    assert cold_high / reference == pytest.approx((1.98 / 273.15) / (1.8 / 300.15), rel=1e-12)
    assert ratio_spread() == pytest.approx(1.98 * 343.15 / (1.62 * 273.15), rel=1e-12)


# WORST OF THE CP0 STEPS

@pytest.mark.parametrize("ratios", [[1.02, 0.95], [0.95, 1.02]])
def test_worst_shift_both_orders(ratios):
    assert worst_shift_pct(ratios) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("ratios", [[0.97, 1.04], [1.04, 0.97]])
def test_worst_shift_upward_wins(ratios):
    assert worst_shift_pct(ratios) == pytest.approx(4.0, abs=1e-9)


def test_cp0_shift_is_worst_of_four():
    common = dict(**DESIGN, vdd=1.8, k=0.6)
    shifts = []
    for cf in (15.0, 80.0):
        nominal = dvo(cf, 30.0, **DESIGN, vdd=1.8)
        for cp0 in (24.0, 36.0):
            moved = dvo(cf, cp0, **DESIGN, vdd=1.8)
            shifts.append(100 * abs(ts_ratio(moved, nominal, 0.6) - 1))
    assert len(set(np.round(shifts, 6))) == 4
    assert shifts[0] == max(shifts)  # 15 fF with Cp0 24 fF is steepest
    expected = max(shifts)
    for steps in ((24.0, 36.0), (36.0, 24.0)):
        for points in ((15.0, 80.0), (80.0, 15.0)):
            found = cp0_shift_pct(**common, cp0_steps=steps, cf_points=points)
            assert found == pytest.approx(expected, rel=1e-12)


# GARBLED INPUT

@pytest.mark.parametrize("cf", [-15.0, 0.0, float("nan"), float("inf"), "15", None, True])
def test_bad_capacitance_raises(cf):
    with pytest.raises(ValueError):
        dvo(cf, 30.0, **DESIGN, vdd=1.8)


@pytest.mark.parametrize("name", ["cs", "cx", "cr", "cp1"])
def test_bad_design_capacitance_raises(name):
    values = dict(DESIGN, **{name: -1.0})
    with pytest.raises(ValueError):
        dvo(15.0, 30.0, **values, vdd=1.8)
    values = dict(DESIGN, **{name: float("nan")})
    with pytest.raises(ValueError):
        dvo(15.0, 30.0, **values, vdd=1.8)


@pytest.mark.parametrize("alpha, gamma", [(0.9, 0.5), (2.1, 0.5), (1.5, 0.0), (1.5, 1.0),
                                          (1.5, -0.2), ("1.5", 0.5), (1.5, None)])
def test_law_out_of_range_raises(alpha, gamma):
    with pytest.raises(ValueError):
        normalised_dvo(255.0, 235.0, alpha, gamma)


@pytest.mark.parametrize("alpha", [0.9, 2.1, "1.5", None])
def test_dvo_law_out_of_range_raises(alpha):
    with pytest.raises(ValueError):
        dvo(15.0, 30.0, **DESIGN, vdd=1.8, alpha=alpha)


def test_swing_beyond_vth_raises():
    assert dvo(15.0, 30.0, **DESIGN, vdd=1.8, vth=0.36) > 0
    with pytest.raises(ValueError, match="Vth"):
        dvo(15.0, 30.0, **DESIGN, vdd=1.8, vth=0.35)


def test_pair_that_cannot_move_raises():
    with pytest.raises(ValueError):
        normalised_dvo(100.0, 140.0, 1.5, 0.5)  # 0.5 * 1.4^2.5 > 1


@pytest.mark.parametrize("k, n, temp_c", [(1.5, 1.4, 27.0), (0.0, 1.4, 27.0), (0.6, 0.5, 27.0),
                                          (0.6, 1.4, -300.0), (0.6, 1.4, "hot")])
def test_bad_converter_raises(k, n, temp_c):
    with pytest.raises(ValueError):
        ts_ratio(0.0, 0.1, k, n, temp_c)


# GAMMA FROM THE CIRCUIT

def test_circuit_gamma_by_hand():
    assert circuit_gamma(30.0, 3.0) == pytest.approx(1 / 1.1, abs=1e-12)  # Cp1 = Cp0/10, the paper's 0.91
    assert circuit_gamma(261.0, 353.0) == pytest.approx(0.425081, abs=1e-6)  # 261/614
    assert circuit_gamma(353.0, 261.0) == pytest.approx(0.574919, abs=1e-6)


def test_dvo_takes_gamma_from_the_circuit():
    gamma = circuit_gamma(235.0, 50.0)
    assert dvo(15.0, 30.0, **DESIGN, vdd=1.8) == \
        pytest.approx(0.36 * normalised_dvo(255.0, 235.0, 1.5, gamma), rel=1e-12)

    # A larger Cp1 lowers gamma, so N4 falls further for the same dQ/Cp1
    wide = dict(DESIGN, cs=20.0, cp1=100.0)
    assert dvo(15.0, 30.0, **wide, vdd=1.8) / swing(20.0, 100.0, 1.8) > \
        dvo(15.0, 30.0, **dict(DESIGN, cs=20.0), vdd=1.8) / swing(20.0, 50.0, 1.8)


@pytest.mark.parametrize("c2, cp1", [(-1.0, 3.0), (30.0, 0.0), (float("nan"), 3.0), ("30", 3.0),
                                     (30.0, None)])
def test_circuit_gamma_garbled_raises(c2, cp1):
    with pytest.raises(ValueError):
        circuit_gamma(c2, cp1)


# SIZING

def check_within_own_window(sizing, targets):
    low, high = sizing.ratio_window
    assert low == min(r.ratio for r in sizing.results)
    assert high == max(r.ratio for r in sizing.results)
    assert sizing.shift_max_pct == max(r.shift_pct for r in sizing.results)
    assert [r.corner for r in sizing.results] == list(CORNERS)
    for result in sizing.results:
        assert low <= result.ratio <= high
        assert result.ratio >= targets.ratio_limit
        assert result.shift_pct <= targets.shift_limit_pct
        assert result.swing <= targets.max_swing
        assert 0 < result.dvo15_mv < result.dvo80_mv


def test_sizing_within_limits_and_reports_its_window():
    targets = Targets()
    sizing = size(targets=targets)
    assert sizing.meets_limits
    check_within_own_window(sizing, targets)
    assert 150.0 <= sizing.design.cx <= 250.0
    assert 0.5 <= sizing.design.k <= 0.8

    # recompute the worst corner directly
    design = sizing.design
    cold = ratio_15_80(design.cs, design.cx, design.cr, design.cp1, 1.98, design.k, 1.4, 0.0)
    assert sizing.results[-1].ratio == pytest.approx(cold, rel=1e-12)
    assert evaluate(design) == sizing.results


def test_sizing_meets_reachable_targets():
    targets = Targets(ratio_window=(1.25, 1.6), shift_pct=5.0)
    sizing = size(targets=targets)
    assert sizing.meets_targets
    check_within_own_window(sizing, targets)
    low, high = targets.ratio_window
    assert all(low <= r.ratio <= high for r in sizing.results)


def test_sizing_reports_unreachable_targets():
    sizing = size()
    assert not sizing.meets_targets  # ln R spreads 1.535:1, the window allows 1.416:1
    assert min(sizing.target_margins.values()) < 0


def test_sizing_with_no_answer_raises():
    with pytest.raises(ValueError, match="no design"):
        size(targets=Targets(ratio_limit=3.0))
    with pytest.raises(ValueError, match="empty"):
        size(cr_grid=[50.0, 60.0])


def test_command_line(capsys):
    main([])
    printed = capsys.readouterr().out
    assert "Cx 250 fF" in printed
    for corner in CORNERS:
        assert corner.name in printed
