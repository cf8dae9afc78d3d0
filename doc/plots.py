import csv
import io
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "doc" / "data"
FIGURES = ROOT / "doc" / "figures"
CORNER_ORDER = ["tt", "slow", "fast", "hot_low", "cold_high"]
STYLE = {"tt": "-o", "slow": "--s", "fast": ":^"}


def read_rows(name):
    path = DATA / name
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run make curves and make record first")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(io.StringIO("\n".join(lines))))


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=100)
    plt.close(figure)


# TS AGAINST CF

def plot_ts_vs_cf():
    rows = read_rows("ts_vs_cf.csv")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, range_name in zip(axes, ("fast", "fine")):
        for corner in STYLE:
            points = [(float(row["cf_ff"]), float(row["ts_us"])) for row in rows
                      if row["corner"] == corner and row["range"] == range_name]
            if not points:
                raise SystemExit(f"plots: no {range_name} range sweep at {corner}")
            axis.plot(*zip(*points), STYLE[corner], markersize=4, label=corner)
        axis.set_title(f"{range_name} range")
        axis.set_xlabel("Cf (fF)")
        axis.set_ylabel("Ts (us)")
        axis.grid(alpha=0.3)
    axes[0].axhline(25, color="grey", linewidth=0.8)
    axes[0].legend()
    save(figure, "ts_vs_cf.png")


# ROWS AT EVERY CORNER

def corner_values(rows, row_name):
    values = {}
    for row in rows:
        if row["row"] != row_name:
            continue
        corner, _, at = row["where"].partition(" ")
        values[(corner, at)] = float(row["value"])
    if not values:
        raise SystemExit(f"plots: no values of {row_name}")
    return values


def plot_corner_bars(row_name, limit, ylabel, name, source="didtra_values.csv"):
    values = corner_values(read_rows(source), row_name)
    figure, axis = plt.subplots(figsize=(5, 3))
    width = 0.38
    for offset, (at, label) in zip((-width / 2, width / 2), (("fine=0", "fast range"), ("fine=1", "fine range"))):
        heights = [values[(corner, at)] for corner in CORNER_ORDER]
        axis.bar([index + offset for index in range(len(CORNER_ORDER))], heights, width, label=label)
    axis.axhline(limit, color="black", linewidth=0.8)
    axis.set_xticks(range(len(CORNER_ORDER)), CORNER_ORDER)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    save(figure, name)


# MISMATCH

def plot_mismatch():
    rows = read_rows("mismatch_samples.csv")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, range_name in zip(axes, ("fast", "fine")):
        for position, corner in enumerate(("tt", "slow")):
            for cf, colour in (("15", "tab:blue"), ("80", "tab:orange")):
                values = [float(row["value"]) for row in rows
                          if row["corner"] == corner and row["figure"] == f"ts{cf}_{range_name}_us"]
                if not values:
                    raise SystemExit(f"plots: no mismatch samples of Ts({cf} fF), {range_name} range, {corner}")
                axis.plot([position] * len(values), values, "_", color=colour, markersize=14,
                          label=f"{cf} fF" if position == 0 else None)
        axis.set_xticks([0, 1], ["tt", "slow"])
        axis.set_xlim(-0.6, 1.6)
        axis.set_title(f"{range_name} range, 30 samples")
        axis.set_ylabel("Ts (us)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    save(figure, "mismatch.png")


if __name__ == "__main__":
    plot_ts_vs_cf()
    plot_corner_bars("cp0_shift", 5, "largest Ts move for Cp0 +-20% (%)", "cp0_shift.png")
    plot_corner_bars("contrast_gain", 30, "growth of Ts(15 fF) with ridges (%)", "contrast_gain.png")
    plot_mismatch()
