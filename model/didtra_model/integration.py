from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from didtra_model.closed_form import _numeric

# Units are fF, fC, V, ns, uA and MOhm, so that I/C is in V/ns and R C in ns.
# K is in uA/V^alpha.

FINGER_MOHM = 0.5
SETTLE_NS = 500.0
TRANSFER_NS = 2000.0


@dataclass(frozen=True)
class Transfer:
    normalised_dvo: float  # N4's drop over dQ/Cp1
    dvo: float  # N4's drop, V
    n3_drop: float  # dVb, V
    effective_gamma: float  # gamma for which equation 21 gives normalised_dvo
    overdrive_q1: float  # V4 - V1 - Vth at the end, V
    overdrive_q2: float  # V3 - V2 - Vth at the end, V


# INPUT CHECKING

def _number(name, value):
    array = _numeric(name, value)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number, got an array")
    return float(array)


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _not_negative(name, value):
    number = _number(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


# NODE EQUATIONS

def _current(k, overdrive, alpha):
    return k * np.maximum(overdrive, 0.0) ** alpha  # equations 6 and 7, none below Vth


# State: V1 (N1), V at the finger side of Cf, V2, V3, V4
def _node_equations(cp0, cf, r_finger, c2, cp1_n3, cp1_n4, k, vth, alpha):
    def derivatives(_, state):
        v1, v_finger, v2, v3, v4 = state
        i1 = _current(k, v4 - v1 - vth, alpha)
        i2 = _current(k, v3 - v2 - vth, alpha)
        i_finger = v_finger / r_finger if r_finger > 0 else 0.0

        dv1 = (i1 - i_finger) / cp0  # equation 2, with Cf behind the finger
        return [dv1,
                dv1 - i_finger / cf,
                i2 / c2,  # equation 3
                -i1 / cp1_n3,  # equation 4
                -i2 / cp1_n4]  # equation 5
    return derivatives


# Cf holds its charge through the packet's step, then shares it with Cp0 through
# the finger. v1_step is N1's step from its precharge level.
def _settle(cp0, cf, r_finger, settle_ns, v1_step):
    tau = r_finger * cf * cp0 / (cf + cp0)
    v_finger = v1_step * np.exp(-settle_ns / tau)
    v1 = (cp0 * v1_step + cf * v_finger) / (cp0 + cf)  # charge on N1 and its plate of Cf
    return v1, v_finger


# INTEGRATION

# cp0 is every capacitance on N1 besides the finger's Cf, cp1 is N4's and cp1_n3
# N3's (equal to cp1 unless given). A finger resistance of 0 puts Cf straight on N1.
def integrate_transfer(cf, cp0, c2, cp1, dq, k, vth, vdd, alpha=1.5, cp1_n3=None,
                       r_finger=FINGER_MOHM, settle_ns=SETTLE_NS, transfer_ns=TRANSFER_NS):
    cf = _not_negative("Cf", cf)
    cp0 = _positive("Cp0", cp0)
    c2 = _positive("C2", c2)
    cp1_n4 = _positive("Cp1", cp1)
    cp1_n3 = cp1_n4 if cp1_n3 is None else _positive("Cp1 of N3", cp1_n3)
    dq = _positive("dQ", dq)
    k = _positive("K", k)
    vth = _positive("Vth", vth)
    vdd = _positive("VDD", vdd)
    if vth >= vdd:
        raise ValueError(f"Vth of {vth} V must lie below VDD of {vdd} V")
    alpha = _number("alpha", alpha)
    if not 1 <= alpha <= 2:
        raise ValueError(f"alpha must lie in 1 to 2 (alpha-power law), got {alpha!r}")
    r_finger = _not_negative("finger resistance", r_finger)
    settle_ns = _not_negative("SETTLE", settle_ns)
    transfer_ns = _positive("TRANSFER", transfer_ns)
    ratio = c2 / (cp0 + cf)

    # Precharge and SETTLE, equations 8 to 11
    precharge = vdd - vth
    if cf > 0 and r_finger > 0:
        v1_step, v_finger = _settle(cp0, cf, r_finger, settle_ns, -dq / cp0)
    else:
        cp0, cf, r_finger = cp0 + cf, 1.0, 0.0
        v1_step, v_finger = -dq / cp0, 0.0
    state = [precharge + v1_step, v_finger, precharge - dq / c2, vdd, vdd]

    # TRANSFER
    equations = _node_equations(cp0, cf, r_finger, c2, cp1_n3, cp1_n4, k, vth, alpha)
    solution = solve_ivp(equations, (0.0, transfer_ns), state, method="LSODA", rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise RuntimeError(f"integration of the node equations failed: {solution.message}")
    v1, _, v2, v3, v4 = solution.y[:, -1]

    normalised = float((vdd - v4) / (dq / cp1_n4))
    return Transfer(normalised_dvo=normalised, dvo=float(vdd - v4), n3_drop=float(vdd - v3),
                    effective_gamma=(1 - normalised) / ratio ** (alpha + 1),
                    overdrive_q1=float(v4 - v1 - vth), overdrive_q2=float(v3 - v2 - vth))
