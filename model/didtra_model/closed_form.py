import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15

# Capacitances are in fF, charge in fC and voltages in V, so dQ/C comes out in V.


# INPUT CHECKING

def _describe(value):
    return repr(value) if np.ndim(value) == 0 else "an array element"


def _numeric(name, value):
    array = np.asarray(value)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a real number, got {value!r}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {_describe(value)}")
    return array


def _positive(name, value):
    array = _numeric(name, value)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive, got {_describe(value)}")
    return array


def _check_law(alpha, gamma):
    alpha = _numeric("alpha", alpha)
    gamma = _numeric("gamma", gamma)
    if np.any((alpha < 1) | (alpha > 2)):
        raise ValueError(f"alpha must lie in 1 to 2 (alpha-power law), got {_describe(alpha)}")
    if np.any((gamma <= 0) | (gamma >= 1)):
        raise ValueError(f"gamma must lie strictly between 0 and 1, got {_describe(gamma)}")
    return alpha, gamma


def _scalar_or_array(array):
    return float(array) if np.ndim(array) == 0 else array


# CHARGE-TRANSFER PAIR

def thermal_voltage(temp_c):
    kelvin = _numeric("temperature", temp_c) + ZERO_CELSIUS
    if np.any(kelvin <= 0):
        raise ValueError(f"temperature must be above absolute zero, got {_describe(temp_c)}")
    return _scalar_or_array(BOLTZMANN_OVER_CHARGE * kelvin)


def node_capacitances(cf, cp0, cs, cx, cr):
    cf, cp0, cs, cx, cr = (_positive(name, value) for name, value in
                           (("Cf", cf), ("Cp0", cp0), ("Cs", cs), ("Cx", cx), ("Cr", cr)))
    plate = cf + cp0 + cs + cx  # C1 on N1
    reference = cr + cs + cx  # C2 on N2
    return _scalar_or_array(plate), _scalar_or_array(reference)


# Gamma at balance (C1 = C2 = C, N3 and N4 both Cp1): the two devices move alike and
# stop together once dV4 (1 + Cp1/C) = dQ/C, so dVo/(dQ/Cp1) = 1 - C/(C + Cp1) and
# equation 21 holds with gamma = C/(C + Cp1). This is the paper's 0.91 at Cf = 0 for
# Cp1 = Cp0/10. We take C as C2, the node without the finger.
def circuit_gamma(c2, cp1):
    c2 = _positive("C2", c2)
    cp1 = _positive("Cp1", cp1)
    return _scalar_or_array(c2 / (c2 + cp1))


def paper_normalised_dvo(cf_over_cp0, alpha=1.5, gamma=0.5):
    ratio = _numeric("Cf/Cp0", cf_over_cp0)
    if np.any(ratio < 0):
        raise ValueError(f"Cf/Cp0 must not be negative, got {_describe(cf_over_cp0)}")
    alpha, gamma = _check_law(alpha, gamma)
    return _scalar_or_array(1 - gamma / (1 + ratio) ** (alpha + 1))


# Equations 12 to 21 of the paper, carried through with C1 in place of Cf + Cp0
# and C2 in place of Cp0, keep every step: dVi = dQ/C1 still stops Q1, dVb =
# gamma (C2/C1)^alpha dQ/C1, and dQr = dQ - C2 dVb. We found no difference. The
# paper checked the result only for C2 <= C1 (Cf >= 0), so the sizing keeps Cr
# at or below the smallest plate capacitance.
def normalised_dvo(c1, c2, alpha=1.5, gamma=0.5):
    c1 = _positive("C1", c1)
    c2 = _positive("C2", c2)
    alpha, gamma = _check_law(alpha, gamma)
    value = 1 - gamma * (c2 / c1) ** (alpha + 1)
    if np.any(value <= 0):
        raise ValueError("gamma (C2/C1)^(alpha+1) reaches 1, so N4 would not fall "
                         "and equation 21 does not apply")
    return _scalar_or_array(value)


def swing(cs, cp1, vdd):
    cs = _positive("Cs", cs)
    cp1 = _positive("Cp1", cp1)
    vdd = _positive("VDD", vdd)
    return _scalar_or_array(cs * vdd / cp1)  # dQ/Cp1 with dQ = Cs VDD


def dvo(cf, cp0, cs, cx, cr, cp1, vdd, alpha=1.5, vth=None):
    full_scale = np.asarray(swing(cs, cp1, vdd))
    if vth is not None:
        vth = _positive("Vth", vth)
        if np.any(full_scale > vth):
            raise ValueError("dQ/Cp1 exceeds Vth, beyond the range of equation 21")
    plate, reference = node_capacitances(cf, cp0, cs, cx, cr)
    gamma = circuit_gamma(reference, cp1)
    return _scalar_or_array(full_scale * normalised_dvo(plate, reference, alpha, gamma))


# CONVERTER

def ts_ratio(dvo_a, dvo_b, k, n=1.4, temp_c=27.0):
    dvo_a = _numeric("dVo", dvo_a)
    dvo_b = _numeric("dVo", dvo_b)
    k = _positive("k", k)
    if np.any(k > 1):
        raise ValueError(f"k = Cc/(Cc + C_G5) must not exceed 1, got {_describe(k)}")
    n = _numeric("n", n)
    if np.any(n < 1):
        raise ValueError(f"slope factor n must be at least 1, got {_describe(n)}")
    slope = np.asarray(thermal_voltage(temp_c)) * n

    # Ts(a)/Ts(b) with Ts = T0 exp(-k dVo/(n Vt))
    return _scalar_or_array(np.exp(-k * (dvo_a - dvo_b) / slope))


def worst_shift_pct(ratios):
    ratios = _positive("Ts ratio", ratios)
    return _scalar_or_array(100 * np.max(np.abs(ratios - 1), axis=0))


def ratio_15_80(cs, cx, cr, cp1, vdd, k, n=1.4, temp_c=27.0, alpha=1.5,
                cp0=30.0, cf_low=15.0, cf_high=80.0):
    low = dvo(cf_low, cp0, cs, cx, cr, cp1, vdd, alpha)
    high = dvo(cf_high, cp0, cs, cx, cr, cp1, vdd, alpha)
    return ts_ratio(low, high, k, n, temp_c)


def cp0_shift_pct(cs, cx, cr, cp1, vdd, k, n=1.4, temp_c=27.0, alpha=1.5,
                  cp0=30.0, cp0_steps=(24.0, 36.0), cf_points=(15.0, 80.0)):
    ratios = []
    for cf in cf_points:
        nominal = dvo(cf, cp0, cs, cx, cr, cp1, vdd, alpha)
        for stepped in cp0_steps:
            moved = dvo(cf, stepped, cs, cx, cr, cp1, vdd, alpha)
            ratios.append(ts_ratio(moved, nominal, k, n, temp_c))
    return worst_shift_pct(np.stack(ratios))
