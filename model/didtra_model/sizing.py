import argparse
from dataclasses import dataclass

import numpy as np

from didtra_model.closed_form import circuit_gamma, cp0_shift_pct, dvo, ratio_15_80, swing


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp_c: float


@dataclass(frozen=True)
class Law:
    alpha: float = 1.5
    n: float = 1.4


@dataclass(frozen=True)
class Targets:
    ratio_window: tuple = (1.3, 1.45)  # architecture, section Budgets
    shift_pct: float = 4.5
    ratio_limit: float = 1.25  # specification
    shift_limit_pct: float = 5.0
    max_swing: float = 0.45  # V, about half of Q2's threshold with body effect


@dataclass(frozen=True)
class Design:
    cx: float
    cs: float
    cr: float
    cp1: float
    k: float


@dataclass(frozen=True)
class CornerResult:
    corner: Corner
    ratio: float
    shift_pct: float
    swing: float
    dvo15_mv: float
    dvo80_mv: float


@dataclass(frozen=True)
class Sizing:
    design: Design
    results: tuple
    ratio_window: tuple
    shift_max_pct: float
    target_margins: dict
    limit_margins: dict
    meets_limits: bool
    meets_targets: bool


CORNERS = (
    Corner("tt", 1.8, 27.0),
    Corner("slow", 1.62, 0.0),
    Corner("fast", 1.98, 70.0),
    Corner("hot_low", 1.62, 70.0),
    Corner("cold_high", 1.98, 0.0),
)

CP0 = 30.0
CP0_STEPS = (24.0, 36.0)
CF_POINTS = (15.0, 80.0)
SMALLEST_PLATE = min(CF_POINTS) + min(CP0_STEPS)

PLAN_CX = np.arange(150.0, 250.5, 10.0)
WIDE_CX = np.arange(100.0, 600.5, 50.0)
CS_GRID = np.arange(2.0, 30.5, 1.0)
CR_GRID = np.arange(4.0, 38.5, 2.0)
CP1_GRID = np.arange(10.0, 100.5, 2.0)
K_GRID = np.round(np.arange(0.50, 0.805, 0.05), 2)
SCORE_TOLERANCE = 1e-3


# MARGINS

def margins(ratio_low, ratio_high, shift_max, ratio_floor, shift_ceiling, ratio_ceiling=None):
    found = {
        "ratio_low": np.log(ratio_low) / np.log(ratio_floor) - 1,
        "shift": 1 - shift_max / shift_ceiling,
    }
    if ratio_ceiling is not None:
        found["ratio_high"] = 1 - np.log(ratio_high) / np.log(ratio_ceiling)
    return found


def target_margins(ratio_low, ratio_high, shift_max, targets):
    return margins(ratio_low, ratio_high, shift_max, targets.ratio_window[0], targets.shift_pct,
                   targets.ratio_window[1])


def limit_margins(ratio_low, ratio_high, shift_max, targets):
    return margins(ratio_low, ratio_high, shift_max, targets.ratio_limit, targets.shift_limit_pct)


def ratio_spread(corners=CORNERS):
    # ln R goes as VDD/T, because dQ = Cs VDD and the exponent is k dVo/(n Vt)
    scale = [corner.vdd / (corner.temp_c + 273.15) for corner in corners]
    return max(scale) / min(scale)


# ONE DESIGN

def evaluate(design, law=Law(), corners=CORNERS):
    results = []
    for corner in corners:
        common = dict(cs=design.cs, cx=design.cx, cr=design.cr, cp1=design.cp1, vdd=corner.vdd)
        ratio = ratio_15_80(**common, k=design.k, n=law.n, temp_c=corner.temp_c, alpha=law.alpha)
        shift = cp0_shift_pct(**common, k=design.k, n=law.n, temp_c=corner.temp_c, alpha=law.alpha)
        low, high = (dvo(cf, CP0, **common, alpha=law.alpha) for cf in CF_POINTS)
        results.append(CornerResult(corner, ratio, shift, swing(design.cs, design.cp1, corner.vdd),
                                    1e3 * low, 1e3 * high))
    return tuple(results)


def summarise(design, law=Law(), targets=Targets(), corners=CORNERS):
    results = evaluate(design, law, corners)
    ratio_window = (min(r.ratio for r in results), max(r.ratio for r in results))
    shift_max = max(r.shift_pct for r in results)
    swing_max = max(r.swing for r in results)
    to_targets, to_limits = ({name: float(value) for name, value in
                              found(*ratio_window, shift_max, targets).items()}
                             for found in (target_margins, limit_margins))
    meets_limits = min(to_limits.values()) >= 0 and swing_max <= targets.max_swing
    return Sizing(design, results, ratio_window, shift_max, to_targets, to_limits, meets_limits,
                  meets_limits and min(to_targets.values()) >= 0)


# GRID SEARCH

def size(cx_grid=PLAN_CX, cs_grid=CS_GRID, cr_grid=CR_GRID, cp1_grid=CP1_GRID, k_grid=K_GRID,
         law=Law(), targets=Targets(), corners=CORNERS):
    grids = [np.atleast_1d(np.asarray(grid, dtype=float)) for grid in
             (cx_grid, cs_grid, cr_grid, cp1_grid, k_grid)]

    # Keep C2 at or below C1, the range where the paper checked equation 21
    grids[2] = grids[2][grids[2] <= SMALLEST_PLATE]
    if any(grid.size == 0 for grid in grids):
        raise ValueError(f"empty search grid (Cr must not exceed {SMALLEST_PLATE} fF)")
    cx, cs, cr, cp1, k = np.meshgrid(*grids, indexing="ij", sparse=True)

    # worst over corners
    ratio_low, ratio_high, shift_max, swing_max = np.inf, 0.0, 0.0, 0.0
    for corner in corners:
        ratio = ratio_15_80(cs, cx, cr, cp1, corner.vdd, k, law.n, corner.temp_c, law.alpha)
        shift = cp0_shift_pct(cs, cx, cr, cp1, corner.vdd, k, law.n, corner.temp_c, law.alpha)
        ratio_low = np.minimum(ratio_low, ratio)
        ratio_high = np.maximum(ratio_high, ratio)
        shift_max = np.maximum(shift_max, shift)
        swing_max = np.maximum(swing_max, swing(cs, cp1, corner.vdd))
    swing_max = np.broadcast_to(swing_max, ratio_low.shape)

    # specification limits first
    feasible = ((ratio_low >= targets.ratio_limit) & (shift_max <= targets.shift_limit_pct)
                & (swing_max <= targets.max_swing))
    if not feasible.any():
        raise ValueError(f"no design on the grid keeps R >= {targets.ratio_limit} and the Cp0 move "
                         f"<= {targets.shift_limit_pct}% at every corner with dQ/Cp1 <= "
                         f"{targets.max_swing} V")

    # Aim at the targets where the grid reaches them, otherwise balance the margins to the limits
    score = np.minimum.reduce(list(target_margins(ratio_low, ratio_high, shift_max, targets).values()))
    score = np.where(feasible, score, -np.inf)
    if score.max() < 0:
        score = np.minimum.reduce(list(limit_margins(ratio_low, ratio_high, shift_max, targets).values()))
        score = np.where(feasible, score, -np.inf)

    # Break near ties towards the smallest k, then the largest Cs, then the smallest dQ/Cp1.
    # A small k asks for a larger dVo step, which dilutes the pair's offsets and switch
    # charge, and more charge gives the pair more overdrive, nearer the alpha-power law.
    near = np.flatnonzero(score >= score.max() - SCORE_TOLERANCE)
    k_near = np.broadcast_to(k, score.shape).ravel()[near]
    cs_near = np.broadcast_to(cs, score.shape).ravel()[near]
    best = near[np.lexsort((swing_max.ravel()[near], -cs_near, k_near))[0]]
    index = np.unravel_index(best, score.shape)
    design = Design(*(float(grid[i]) for grid, i in zip(grids, index)))
    return summarise(design, law, targets, corners)


# COMMAND LINE

def report(sizing, targets):
    design = sizing.design
    gamma = circuit_gamma(design.cr + design.cs + design.cx, design.cp1)
    print(f"Cx {design.cx:.0f} fF   Cs {design.cs:.0f} fF   Cr {design.cr:.0f} fF   "
          f"Cp1 {design.cp1:.0f} fF   k {design.k:.2f}   gamma {gamma:.3f}")
    print()
    print(f"{'corner':<10} {'VDD/V':>6} {'T/C':>5} {'R':>7} {'Cp0 move/%':>11} "
          f"{'dQ/Cp1/V':>9} {'dVo15/mV':>9} {'dVo80/mV':>9}")
    for r in sizing.results:
        print(f"{r.corner.name:<10} {r.corner.vdd:6.2f} {r.corner.temp_c:5.0f} {r.ratio:7.4f} "
              f"{r.shift_pct:11.2f} {r.swing:9.3f} {r.dvo15_mv:9.1f} {r.dvo80_mv:9.1f}")
    print()
    low, high = sizing.ratio_window
    print(f"R from {low:.4f} to {high:.4f} (target {targets.ratio_window[0]} to "
          f"{targets.ratio_window[1]}, limit at least {targets.ratio_limit})")
    print(f"Cp0 move at most {sizing.shift_max_pct:.2f}% (target {targets.shift_pct}%, "
          f"limit {targets.shift_limit_pct}%)")
    for label, found in (("targets", sizing.target_margins), ("limits", sizing.limit_margins)):
        print(f"margins to the {label} (fraction of ln R or of the move): "
              + ", ".join(f"{name} {value:+.3f}" for name, value in found.items()))
    print(f"within the specification limits: {'yes' if sizing.meets_limits else 'no'}; "
          f"within the targets: {'yes' if sizing.meets_targets else 'no'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size Cx, Cs, Cr, Cp1 and k from equation 21 "
                                                 "with unequal node capacitances and gamma "
                                                 "C2/(C2 + Cp1).")
    parser.add_argument("--alpha", type=float, default=Law.alpha)
    parser.add_argument("--n", type=float, default=Law.n)
    args = parser.parse_args(argv)
    law = Law(args.alpha, args.n)
    targets = Targets()

    print(f"alpha {law.alpha}, gamma C2/(C2 + Cp1), n {law.n}")
    spread = ratio_spread()
    allowed = np.log(targets.ratio_window[1]) / np.log(targets.ratio_window[0])
    print(f"ln R spreads {spread:.3f}:1 over the corners (VDD/T); the target window allows "
          f"{allowed:.3f}:1")
    print()
    report(size(law=law, targets=targets), targets)

    print()
    print("best design at each Cx (other grids as above)")
    print(f"{'Cx/fF':>6} {'Cs':>4} {'Cr':>4} {'Cp1':>4} {'k':>5} {'R low':>7} {'R high':>7} "
          f"{'move/%':>7} {'targets':>8} {'limits':>7}")
    for cx in WIDE_CX:
        try:
            found = size(cx_grid=[cx], law=law, targets=targets)
        except ValueError:
            print(f"{cx:6.0f}  none within the specification limits")
            continue
        design = found.design
        print(f"{cx:6.0f} {design.cs:4.0f} {design.cr:4.0f} {design.cp1:4.0f} {design.k:5.2f} "
              f"{found.ratio_window[0]:7.4f} {found.ratio_window[1]:7.4f} "
              f"{found.shift_max_pct:7.2f} {min(found.target_margins.values()):+8.3f} "
              f"{min(found.limit_margins.values()):+7.3f}")


if __name__ == "__main__":
    main()
