#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from didtra_bench import spice  # noqa: E402
from didtra_bench.cell_parameters import (MeasurementError, complete, converter_parameters,  # noqa: E402
                                          error_pct, kick_levels, mirror_gain, pair_parameters,
                                          pwl_source, row_vddv_wire, svh_text, trip_parameters)

DECKS = ROOT / "benches" / "model_ts"
MODEL = ROOT / "model" / "didtra_cell_model.sv"
MODEL_BENCH = DECKS / "cell_model_bench.sv"
CONVERTER_SCHEMATIC = ROOT / "build" / "xschem" / "didtra_converter.spice"
ROW = ROOT / "spice" / "didtra_row.spice"
PLATE = ROOT / "benches" / "plate.inc"
HARNESS = ROOT / "benches" / "harness.inc"
PHASES = ROOT / "benches" / "phases.inc"
PHASE_LINES = DECKS / "phase_lines.inc"

# Finger capacitances of the pair runs, fF: the row's lightest and heaviest fingers and one between
CAPACITANCES = {"low": 15.0, "mid": 40.0, "high": 80.0}


def deck(name, includes, lines=()):
    """A deck of benches/model_ts with the run's models, netlists and extra lines after its title."""
    title, _, body = (DECKS / name).read_text().partition("\n")
    head = "".join(f'.include "{path}"\n' for path in includes)
    extra = "".join(f"{line}\n" for line in lines)
    return f"{title}\n{head}{extra}{body}"


def read_text(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path} does not exist")
    return path.read_text()


# REAL-NUMBER MODEL

def model_ts(folder, fine, cf):
    image = folder / "cell_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", image.name, str(MODEL), str(MODEL_BENCH)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "icarus_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise spice.SimulationError(f"iverilog stopped with exit code {compiled.returncode}")
    result = subprocess.run(["vvp", "-n", image.name, f"+fine={fine}", f"+cf={cf}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "icarus.log").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise spice.SimulationError(f"the model's run failed, see {folder / 'icarus.log'}")
    return spice.require(spice.parse_figures(result.stdout), ["ts_us"], "the model's run")["ts_us"]


# BLOCK RUNS

def measure(header, netlist, folder, vdd):
    models = [header, netlist]
    capacitance_lines = [f".param cf_{position}={value}f" for position, value in CAPACITANCES.items()]

    # PAIR
    figures = spice.run(deck("pair.sp", models + [PLATE, PHASE_LINES], capacitance_lines),
                        folder, "pair", ["dvo_low", "dvo_mid", "dvo_high"])
    parameters = {"VDD": vdd, **pair_parameters(figures, CAPACITANCES)}
    waveforms = read_text(folder / "n4_waveforms")
    sources = [pwl_source("vn4_low", "n4_drive_low", waveforms, 0),
               pwl_source("vn4_high", "n4_drive_high", waveforms, 1)]

    # CONVERTER
    names = ["upper", "t_transfer"] + [f"{name}_{copy}" for copy in ("fast_low", "fast_high", "fine_low")
                                       for name in ("t_upper", "t_fired", "vl_fired", "g5_zero", "g5_upper",
                                                    "g5_fired", "supply_upper")]
    figures = spice.run(deck("converter.sp", models + [PHASE_LINES], sources), folder, "converter", names)
    converter, slopes = converter_parameters(figures, vdd, parameters["DVO_LOW"], parameters["DVO_HIGH"],
                                             mirror_gain(read_text(CONVERTER_SCHEMATIC)))
    parameters.update(converter)

    # KICK
    wire = f"cw_vddv vddv 0 {row_vddv_wire(read_text(ROW))}"
    figures = spice.run(deck("kick.sp", models, [wire]), folder, "kick",
                        ["vddv_none", "vddv_one", "vddv_two", "vddv_three"])
    levels, parameters["KICK_SHARE"] = kick_levels(figures, vdd)

    # TRIP
    lines = [f".param slope_{scope}={slopes[scope] * 1e6:.9e}" for scope in slopes]
    lines += [f".param level_{fired}={level:.9e}" for fired, level in enumerate(levels)]
    names = ["upper"] + [f"{name}_{scope}_{fired}" for name in ("t_upper", "t_fired") for scope in slopes
                         for fired in range(4)]
    figures = spice.run(deck("trip.sp", models, lines), folder, "trip", names)
    parameters.update(trip_parameters(figures, slopes))
    return complete(parameters)


def main():
    try:
        # CORNER AND RANGE
        header, netlist, folder = spice.signoff_inputs()
        vdd = spice.corner_parameter("vdd")
        fine = spice.corner_parameter("fine")
        if fine not in (0.0, 1.0):
            raise spice.SimulationError(f"SIGNOFF_FINE must be 0 or 1, got {fine}")
        fine = int(fine)

        # MODEL
        parameters = measure(header, netlist, folder, vdd)
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
        corner = f"{os.environ.get('SIGNOFF_CORNER', '')}, fine={fine}"
        (folder / "didtra_cell_parameters.svh").write_text(svh_text(parameters, [
            f"Generated by benches/model_ts.py from the block runs of its run at {corner}.",
            "Do not edit.",
        ]))
        ts_model = model_ts(folder, fine, CAPACITANCES["low"])

        # TRANSISTORS
        cell = deck("cell.sp", [header, netlist, PLATE, HARNESS, PHASES], [f".param cf_low={CAPACITANCES['low']}f"])
        ts_transistors = spice.run(cell, folder, "cell", ["ts_us"])["ts_us"]
        error = error_pct(ts_model, ts_transistors)
    except (spice.SimulationError, MeasurementError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    # FIGURES
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"ts_model_us = {ts_model:.6g}")
    print(f"ts_transistors_us = {ts_transistors:.6g}")
    print(f"error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
