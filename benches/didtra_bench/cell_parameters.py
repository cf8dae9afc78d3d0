import argparse
import json
import math
import re
import sys
from pathlib import Path

# Units follow the real-number model: V, fF, nA, fC, us for the ramp and ns for the Schmitt delay,
# so that nA over fF is V/us and fC over nA is us.

PARAMETERS = (
    "VDD",
    "CF_LOW", "CF_MID", "CF_HIGH", "DVO_LOW", "DVO_MID", "DVO_HIGH",
    "G5_COUPLING", "G5_STEP", "Q5_SLOPE", "Q5_ZERO",
    "MIRROR_GAIN", "START_FAST", "START_FINE", "LOAD_FAST", "LOAD_FINE", "VL_TO_G5_FAST", "VL_TO_G5_FINE",
    "KICK_SHARE", "TRIP_0", "TRIP_1", "TRIP_2", "TRIP_3",
    "SCHMITT_0", "SCHMITT_1", "SCHMITT_2", "SCHMITT_3",
)

RANGES = ("fast", "fine")


class MeasurementError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number!r}")
    return number


def _take(figures, name):
    if name not in figures:
        raise MeasurementError(f"no value for {name}")
    return _finite(name, figures[name])


# WAVEFORM TO SOURCE

def pwl_source(name, node, text, column):
    """A PWL source line from ngspice's wrdata output, which holds a time and a value column per vector."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2 * column + 2:
            raise MeasurementError(f"line {number} of the waveform has {len(fields)} columns")
        time = _finite(f"time on line {number}", fields[2 * column])
        value = _finite(f"value on line {number}", fields[2 * column + 1])
        if points and time <= points[-1][0]:
            raise MeasurementError(f"time does not rise on line {number} of the waveform")
        points.append((time, value))
    if len(points) < 2:
        raise MeasurementError("the waveform has fewer than two points")
    body = "\n".join(f"+ {time:.9e} {value:.9e}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body})\n"


# DESIGN COUNTS

def mirror_gain(netlist_text):
    """Output units over diode units of the converter's mirror, counted in its schematic netlist."""
    outputs = len(re.findall(r"^XMOUT\d+\s", netlist_text, re.MULTILINE | re.IGNORECASE))
    diodes = len(re.findall(r"^XMDIODE\d+\s", netlist_text, re.MULTILINE | re.IGNORECASE))
    if outputs == 0 or diodes == 0:
        raise MeasurementError(f"the converter netlist has {outputs} output and {diodes} diode units")
    return outputs / diodes


def row_vddv_wire(row_text):
    """The value of the row's wire capacitor from VDDV to VSS, as its netlist gives it."""
    match = re.search(r"^cw_vddv\s+VDDV\s+VSS\s+(\S+)\s*$", row_text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasurementError("the row netlist has no wire capacitor cw_vddv from VDDV to VSS")
    return match.group(1)


# PAIR

def pair_parameters(figures, capacitances):
    """N4's drop at three finger capacitances (fF), which must rise with them."""
    parameters = {}
    for position in ("low", "mid", "high"):
        parameters[f"CF_{position.upper()}"] = _positive(f"Cf {position}", capacitances[position])
        parameters[f"DVO_{position.upper()}"] = _positive(f"dvo_{position}", _take(figures, f"dvo_{position}"))
    if not parameters["CF_LOW"] < parameters["CF_MID"] < parameters["CF_HIGH"]:
        raise MeasurementError("the finger capacitances must rise from low to high")
    return parameters


# CONVERTER

def _ramp(rate_bend, drop_upper, drop_fired, t_upper, t_fired):
    """Rate at VL = VDD (V/us) and start (us) of a ramp whose rate grows as exp(rate_bend drop)."""
    if t_fired <= t_upper or drop_fired <= drop_upper:
        raise MeasurementError("VL must fall further after its upper crossing")
    if rate_bend != 0:
        rate = (math.expm1(-rate_bend * drop_upper) - math.expm1(-rate_bend * drop_fired)) \
            / (rate_bend * (t_fired - t_upper))
        start = t_upper + math.expm1(-rate_bend * drop_upper) / (rate * rate_bend)
    else:
        rate = (drop_fired - drop_upper) / (t_fired - t_upper)
        start = t_upper - drop_upper / rate
    return rate, start


def converter_parameters(figures, vdd, dvo_low, dvo_high, gain):
    """Q5's law, the mirror's start and the ramp on VL in each range, from the converter bench.

    The bench holds a fast-range copy at each of the two drops and a fine-range copy at the low one.
    Times are in s, levels in V and the supply current in A, as ngspice prints them.
    """
    vdd = _positive("VDD", vdd)
    upper = _take(figures, "upper")
    transfer = _take(figures, "t_transfer") * 1e6
    copies = {}
    for copy in ("fast_low", "fast_high", "fine_low"):
        copies[copy] = {name: _take(figures, f"{name}_{copy}")
                        for name in ("t_upper", "t_fired", "vl_fired", "g5_zero", "g5_upper", "g5_fired",
                                     "supply_upper")}
        copies[copy]["t_upper"] *= 1e6
        copies[copy]["t_fired"] *= 1e6
        copies[copy]["supply_upper"] = _positive(f"supply_upper_{copy}", copies[copy]["supply_upper"] * 1e9)
    if dvo_high <= dvo_low:
        raise MeasurementError("the high drop must exceed the low one")

    # G5 FOLLOWS VL
    vl_to_g5 = {}
    for scope in RANGES:
        copy = copies[f"{scope}_low"]
        vl_to_g5[scope] = (copy["g5_upper"] - copy["g5_fired"]) / (upper - copy["vl_fired"])

    # Q5 AT THE TWO DROPS
    # G5 and the current are read at VL's upper crossing, where both fast copies stand at one VL.
    low, high = copies["fast_low"], copies["fast_high"]
    q5_slope = (low["g5_upper"] - high["g5_upper"]) / math.log(high["supply_upper"] / low["supply_upper"])
    if q5_slope <= 0:
        raise MeasurementError("Q5's current must grow as G5 falls")
    at_top = vl_to_g5["fast"] * (vdd - upper)
    fall_low = low["g5_zero"] - (low["g5_upper"] + at_top)
    fall_high = high["g5_zero"] - (high["g5_upper"] + at_top)
    coupling = (fall_high - fall_low) / (dvo_high - dvo_low)
    step = coupling * dvo_low - fall_low
    q5_top = low["supply_upper"] * math.exp(-at_top / q5_slope)
    parameters = {
        "G5_COUPLING": coupling,
        "G5_STEP": step,
        "Q5_SLOPE": q5_slope,
        "Q5_ZERO": q5_top * math.exp(-fall_low / q5_slope),
        "MIRROR_GAIN": gain,
    }

    # RAMP AND MIRROR START IN EACH RANGE
    slopes = {}
    for scope in RANGES:
        copy = copies[f"{scope}_low"]
        bend = vl_to_g5[scope] / q5_slope
        drop_fired = vdd - copy["vl_fired"]
        rate, start = _ramp(bend, vdd - upper, drop_fired, copy["t_upper"], copy["t_fired"])
        if start <= transfer:
            raise MeasurementError(f"the {scope} ramp starts before TRANSFER")
        parameters[f"START_{scope.upper()}"] = q5_top * (start - transfer)
        parameters[f"LOAD_{scope.upper()}"] = gain * q5_top / rate
        parameters[f"VL_TO_G5_{scope.upper()}"] = vl_to_g5[scope]
        slopes[scope] = rate * math.exp(bend * drop_fired)
    return parameters, slopes


# VDDV AND THE SCHMITT TRIGGER

def kick_levels(figures, vdd):
    """VDDV with 0 to 3 cells of the row fired, and one cell's step as a share of OUT's swing."""
    names = ("vddv_none", "vddv_one", "vddv_two", "vddv_three")
    levels = [_take(figures, name) for name in names]
    steps = [after - before for before, after in zip(levels, levels[1:])]
    if min(steps) <= 0:
        raise MeasurementError(f"VDDV must rise with each cell that fires, got {levels}")
    share = (levels[3] - levels[0]) / (3 * _positive("VDD", vdd))
    return levels, share


def trip_parameters(figures, slopes):
    """Trip point (V) and delay (ns) at each level of VDDV, from the firing time on VL ramps of two slopes.

    A linear ramp of slope s (V/us) that passes the level upper at t_upper fires the trigger at
    t_upper + (upper - TRIP) / s + SCHMITT. At a level of VDDV where the trigger fires only once VL
    has reached 0 V, the same two times still give the pair that reproduces both.
    """
    fast = _positive("fast slope", slopes["fast"])
    fine = _positive("fine slope", slopes["fine"])
    if fast == fine:
        raise MeasurementError("the two slopes must differ")
    upper = _take(figures, "upper")
    parameters = {}
    for level in range(4):
        waits = {}
        for scope in RANGES:
            wait = _take(figures, f"t_fired_{scope}_{level}") - _take(figures, f"t_upper_{scope}_{level}")
            waits[scope] = _positive(f"wait of the {scope} copy at level {level}", wait) * 1e6
        drop = (waits["fast"] - waits["fine"]) / (1 / fast - 1 / fine)
        parameters[f"TRIP_{level}"] = upper - drop
        parameters[f"SCHMITT_{level}"] = (waits["fast"] - drop / fast) * 1e3
    return parameters


# RESULT

def error_pct(model, transistors):
    model = _positive("model Ts", model)
    transistors = _positive("transistor Ts", transistors)
    return 100 * abs(model - transistors) / transistors


# SYSTEMVERILOG PARAMETERS

def complete(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return {name: _finite(name, parameters[name]) for name in PARAMETERS}


def svh_text(parameters, header):
    parameters = complete(parameters)
    lines = [f"// {line}" for line in header]
    lines.append("`define DIDTRA_CELL_PARAMETERS \\")
    entries = [f"    .{name}({parameters[name]:.9g})" for name in PARAMETERS]
    lines.append(", \\\n".join(entries))
    return "\n".join(lines) + "\n"


def read_run(folder):
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    return complete(parameters)


def agreeing(runs):
    """The parameters that every run gave alike, since each run measures both ranges."""
    first = runs[0]
    for other in runs[1:]:
        for name in PARAMETERS:
            if not math.isclose(first[name], other[name], rel_tol=1e-9, abs_tol=1e-12):
                raise MeasurementError(f"the runs differ on {name}: {first[name]!r} and {other[name]!r}")
    return first


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's parameters from model_ts runs.")
    parser.add_argument("--svh", required=True, help="file to write")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("runs", nargs="+", help="run folders of the model_ts bench")
    arguments = parser.parse_args(argv)
    try:
        parameters = agreeing([read_run(folder) for folder in arguments.runs])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = [
        "Generated from the model_ts bench's block simulations by `make model-params`, which ran",
        f"{arguments.command}",
        "Do not edit: run `make model-params` again.",
    ]
    Path(arguments.svh).write_text(svh_text(parameters, header))
    return 0


if __name__ == "__main__":
    sys.exit(main())
