import math

import numpy as np
import pytest

from didtra_model.closed_form import normalised_dvo
from didtra_model.integration import integrate_transfer

# The paper's setting: Cp1 a tenth of Cp0, as its Cp1 << Cp0 assumes, which also
# gives its gamma of 0.91 at Cf = 0. dQ/Cp1 = 0.3 V stays below Vth. K is of the
# pair's order (uA/V^1.5), so the pair settles within a few ns and the finger's
# 500 kOhm keeps Cf behind N1 during TRANSFER, as in the cell.
CP0 = 30.0
CP1 = 3.0
DQ = 0.9
PAPER = dict(cp0=CP0, c2=CP0, cp1=CP1, dq=DQ, k=100.0, vth=0.5, vdd=1.8, alpha=1.5)
ALPHA = 1.5
GAMMA = 0.5

# Equation 14's gamma cannot fall below 1/(alpha + 1): that is its value when I2 stays
# at I2(0), so Q1's overdrive falls linearly to zero over t0 to t1 (equation 12 exact,
# the large-Cf limit). It rises as Cf falls, since t2 then nears t1, and reaches
# 1/(1 + Cp1/Cp0) at Cf = 0. The paper finds the two curves part below Cf/Cp0 of 0.1,
# so above it we hold gamma within 0.5 +- (0.5 - 1/(alpha + 1)), a band of 0.1, which
# bounds the difference in normalised dVo by 0.1 (1 + Cf/Cp0)^-(alpha + 1).
GAMMA_FLOOR = 1 / (ALPHA + 1)
GAMMA_BAND = GAMMA - GAMMA_FLOOR


def paper_point(ratio, **changes):
    return integrate_transfer(ratio * CP0, **dict(PAPER, **changes))


# AGREEMENT WITH EQUATION 21

@pytest.mark.parametrize("ratio", [0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0])
def test_agrees_with_closed_form_above_a_tenth(ratio):
    integrated = paper_point(ratio)
    closed = normalised_dvo(CP0 * (1 + ratio), CP0, ALPHA, GAMMA)
    tolerance = GAMMA_BAND * (1 + ratio) ** -(ALPHA + 1)
    assert abs(integrated.normalised_dvo - closed) <= tolerance
    assert integrated.effective_gamma >= GAMMA_FLOOR
    assert abs(integrated.overdrive_q2) < 1e-4  # the pair has finished


def test_gamma_falls_toward_its_floor():
    gammas = [paper_point(ratio).effective_gamma for ratio in (0.1, 0.3, 1.0, 3.0, 10.0)]
    assert all(a > b for a, b in zip(gammas, gammas[1:]))
    assert gammas[-1] == pytest.approx(GAMMA_FLOOR, abs=0.01)


@pytest.mark.parametrize("ratio", [0.0, 0.01, 0.03, 0.05])
def test_parts_from_closed_form_below_a_tenth(ratio):
    integrated = paper_point(ratio)
    closed = normalised_dvo(CP0 * (1 + ratio) if ratio else CP0, CP0, ALPHA, GAMMA)
    assert integrated.normalised_dvo < closed - 0.1
    assert integrated.effective_gamma > 0.6


# KNOWN ANSWERS

def test_equal_nodes_by_hand():
    # Cf = 0: both devices stop together when dV4 (1 + Cp1/Cp0) = dQ/Cp0 = 0.03 V, so
    # dVo = 0.03/1.1 = 0.027273 V and dVo/(dQ/Cp1) = 0.027273/0.3 = 1/11 = 0.090909,
    # the paper's gamma of 0.91 at Cf = 0
    result = paper_point(0.0)
    assert result.dvo == pytest.approx(0.027273, abs=1e-5)
    assert result.normalised_dvo == pytest.approx(0.090909, abs=1e-5)
    assert result.effective_gamma == pytest.approx(0.909091, abs=1e-5)
    assert result.n3_drop == pytest.approx(result.dvo, abs=1e-6)


@pytest.mark.parametrize("ratio, expected", [(0.5, 0.745356), (1.0, 0.866025), (2.0, 0.942809)])
def test_linear_law_by_hand(ratio, expected):
    # alpha = 1 and Cp1 << Cp0: with tau = K t/Cp1, a'' = a - dV2 gives
    # a = dV2 (1 - cosh tau) + dV1 sinh tau and b = dV1 (1 - cosh tau) + dV2 sinh tau.
    # Q1 stops at b = dV1, where tanh tau1 = dV1/dV2 = 1/(1 + r), so
    # dVo/(dQ/Cp1) = 1 - a(tau1)/dV2 = 1/cosh tau1 = sqrt(1 - 1/(1 + r)^2),
    # e.g. sqrt(0.75) = 0.866025 at r = 1
    result = integrate_transfer(ratio * CP0, CP0, CP0, 0.03, 0.009, 100.0, 0.5, 1.8, alpha=1.0,
                                r_finger=0.0)
    assert result.normalised_dvo == pytest.approx(expected, abs=1e-4)
    assert math.isclose(expected, math.sqrt(1 - 1 / (1 + ratio) ** 2), abs_tol=1e-6)


def test_swapped_nodes_lose_the_signal():
    # Cf on N2 instead: Q2 sees the smaller step, so N4 falls less than N3
    forward = paper_point(1.0)
    swapped = integrate_transfer(0.0, cp0=CP0, c2=2 * CP0, cp1=CP1, dq=DQ, k=100.0, vth=0.5,
                                 vdd=1.8, alpha=1.5)
    assert forward.dvo > forward.n3_drop
    assert swapped.dvo < swapped.n3_drop


def test_dvo_scales_with_charge():
    # Cf straight on N1 and a long TRANSFER: the equations are homogeneous in the steps
    single = integrate_transfer(30.0, r_finger=0.0, **PAPER)
    double = integrate_transfer(30.0, r_finger=0.0, **dict(PAPER, dq=2 * DQ))
    assert double.dvo == pytest.approx(2 * single.dvo, rel=1e-4)
    assert double.normalised_dvo == pytest.approx(single.normalised_dvo, rel=1e-4)


# FINGER AND SETTLE

def test_short_settle_leaves_cf_behind():
    # With SETTLE cut to 1 ns, 80 fF has not reached N1 (tau = 0.5 MOhm x 80 fF ser 30 fF
    # = 10.9 ns), so N1's step is nearly dQ/Cp0 and the pair sees almost no finger
    settled = paper_point(80 / 30)
    early = paper_point(80 / 30, settle_ns=1.0)
    no_finger = paper_point(0.0)
    assert early.normalised_dvo < settled.normalised_dvo
    assert abs(early.normalised_dvo - no_finger.normalised_dvo) < \
        abs(settled.normalised_dvo - no_finger.normalised_dvo) / 2


def test_short_transfer_leaves_n4_short():
    finished = paper_point(1.0, k=1.0)
    cut = paper_point(1.0, k=1.0, transfer_ns=20.0)
    assert cut.dvo < 0.9 * finished.dvo


# GARBLED INPUT

@pytest.mark.parametrize("name, value", [
    ("cf", -15.0), ("cf", float("nan")), ("cf", "15"), ("cf", None), ("cf", [15.0, 80.0]),
    ("cp0", 0.0), ("cp0", -30.0), ("c2", float("inf")), ("cp1", -3.0), ("dq", 0.0),
    ("k", -1.0), ("vth", 2.0), ("alpha", 0.9), ("alpha", 2.5), ("alpha", float("nan")),
    ("alpha", "1.5"), ("r_finger", -0.5), ("transfer_ns", 0.0),
])
def test_garbled_input_raises(name, value):
    arguments = dict(PAPER, cf=30.0)
    arguments[name] = value
    with pytest.raises(ValueError):
        integrate_transfer(**arguments)


def test_error_names_the_input():
    with pytest.raises(ValueError, match="Cf must not be negative"):
        integrate_transfer(-1.0, **PAPER)
    with pytest.raises(ValueError, match="alpha must lie in 1 to 2"):
        integrate_transfer(30.0, **dict(PAPER, alpha=3.0))
    with pytest.raises(ValueError, match="Cp0 must be a real number"):
        integrate_transfer(30.0, **dict(PAPER, cp0="thirty"))
