import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from didtra_bench.cell_parameters import (PARAMETERS, MeasurementError, agreeing, converter_parameters,
                                          error_pct, kick_levels, main, mirror_gain, pair_parameters,
                                          pwl_source, row_vddv_wire, svh_text, trip_parameters)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model_ts"
VDD = 1.8
UPPER = 0.9 * VDD
TRANSFER = 3e-6

# Phases of the six-phase code in the bench timing, us, and the phases in which each decoded line is high
PHASES = {"RESET": (0.0, 0.5), "PRECHARGE": (0.5, 2.45), "ISOLATE": (2.45, 2.5), "SETTLE": (2.5, 3.0),
          "TRANSFER": (3.0, 5.0), "CONVERT": (5.0, 6.0)}
DECODE = {
    "reset": {"RESET"},
    "pre": {"RESET", "PRECHARGE", "ISOLATE", "SETTLE"},
    "pre_b": {"TRANSFER", "CONVERT"},
    "charge_b": {"RESET", "TRANSFER", "CONVERT"},
    "zero": {"PRECHARGE", "ISOLATE", "SETTLE"},
    "zero_b": {"RESET", "TRANSFER", "CONVERT"},
    "sense": {"PRECHARGE", "ISOLATE"},
    "settle": {"RESET", "ISOLATE", "SETTLE"},
    "drain": {"TRANSFER", "CONVERT"},
    "freeze": {"CONVERT"},
}
TRUTH = dict(G5_COUPLING=0.5, G5_STEP=0.01, Q5_SLOPE=0.05, Q5_ZERO=3.0, MIRROR_GAIN=0.6,
             START_FAST=60.0, START_FINE=40.0, LOAD_FAST=150.0, LOAD_FINE=800.0,
             VL_TO_G5_FAST=0.003, VL_TO_G5_FINE=0.012)
DROPS = {"low": 0.18, "high": 0.21}


def converter_figures(truth=TRUTH, fired_level=0.85):
    """What the converter bench prints for a converter that follows the model's law exactly."""
    figures = {"upper": UPPER, "t_transfer": TRANSFER}
    for copy, scope, drop in (("fast_low", "FAST", "low"), ("fast_high", "FAST", "high"),
                              ("fine_low", "FINE", "low")):
        fall = truth["G5_COUPLING"] * DROPS[drop] - truth["G5_STEP"]
        q5 = truth["Q5_ZERO"] * math.exp(fall / truth["Q5_SLOPE"])
        vl_to_g5 = truth[f"VL_TO_G5_{scope}"]
        rate = truth["MIRROR_GAIN"] * q5 / truth[f"LOAD_{scope}"]
        bend = vl_to_g5 / truth["Q5_SLOPE"]
        start = TRANSFER * 1e6 + truth[f"START_{scope}"] / q5

        def time_at(drop_of_vl):
            if bend == 0:
                return (start + drop_of_vl / rate) * 1e-6
            return (start + (1 - math.exp(-bend * drop_of_vl)) / (rate * bend)) * 1e-6

        g5_top = 1.2 - fall
        figures.update({
            f"t_upper_{copy}": time_at(VDD - UPPER),
            f"t_fired_{copy}": time_at(VDD - fired_level),
            f"vl_fired_{copy}": fired_level,
            f"g5_zero_{copy}": 1.2,
            f"g5_upper_{copy}": g5_top - vl_to_g5 * (VDD - UPPER),
            f"g5_fired_{copy}": g5_top - vl_to_g5 * (VDD - fired_level),
            f"supply_upper_{copy}": q5 * math.exp(bend * (VDD - UPPER)) * 1e-9,
        })
    return figures


# KNOWN ANSWERS

def test_converter_law_comes_back():
    parameters, slopes = converter_parameters(converter_figures(), VDD, DROPS["low"], DROPS["high"], 0.6)
    for name, value in TRUTH.items():
        assert parameters[name] == pytest.approx(value, rel=1e-9), name

    # Slope at the firing level: 0.6 * 3 e^1.6 / 150 * exp(0.06 * 0.95) at 15 fF in the fast range
    assert slopes["fast"] == pytest.approx(0.6 * 3 * math.exp(1.6) / 150 * math.exp(0.06 * 0.95), rel=1e-9)


def test_converter_without_bend():
    truth = dict(TRUTH, VL_TO_G5_FAST=0.0, VL_TO_G5_FINE=0.0)
    parameters, slopes = converter_parameters(converter_figures(truth), VDD, DROPS["low"], DROPS["high"], 0.6)
    assert parameters["VL_TO_G5_FINE"] == 0.0
    assert parameters["LOAD_FAST"] == pytest.approx(150.0, rel=1e-9)
    assert parameters["START_FINE"] == pytest.approx(40.0, rel=1e-9)
    assert slopes["fine"] == pytest.approx(0.6 * 3 * math.exp(1.6) / 800, rel=1e-9)


def trip_figures(wait_fast, wait_fine):
    """Trip bench figures whose copies fire wait_fast and wait_fine us after VL passes 0.9 VDD."""
    figures = {"upper": UPPER}
    for level in range(4):
        for scope, wait in (("fast", wait_fast), ("fine", wait_fine)):
            figures[f"t_upper_{scope}_{level}"] = 10e-6
            figures[f"t_fired_{scope}_{level}"] = 10e-6 + wait * 1e-6
    return figures


def test_trip_point_and_delay():
    # TRIP 0.8 V and 100 ns: from 1.62 V, slopes of 0.1 and 0.02 V/us fire 8.2 + 0.1 and 41 + 0.1 us later
    for figures, slopes in ((trip_figures(8.3, 41.1), {"fast": 0.1, "fine": 0.02}),
                            (trip_figures(41.1, 8.3), {"fast": 0.02, "fine": 0.1})):
        parameters = trip_parameters(figures, slopes)
        assert parameters["TRIP_2"] == pytest.approx(0.8, abs=1e-9)
        assert parameters["SCHMITT_2"] == pytest.approx(100.0, rel=1e-6)


def test_kick_share():
    levels, share = kick_levels({"vddv_none": -0.02, "vddv_one": 0.39, "vddv_two": 0.80,
                                 "vddv_three": 1.21}, VDD)
    assert levels == [-0.02, 0.39, 0.80, 1.21]
    assert share == pytest.approx(1.23 / 5.4, rel=1e-12)


def test_pair_drops():
    figures = {"dvo_low": 0.178, "dvo_mid": 0.192, "dvo_high": 0.212}
    parameters = pair_parameters(figures, {"low": 15, "mid": 40, "high": 80})
    assert parameters == {"CF_LOW": 15.0, "DVO_LOW": 0.178, "CF_MID": 40.0, "DVO_MID": 0.192,
                          "CF_HIGH": 80.0, "DVO_HIGH": 0.212}


def test_error_in_both_directions():
    assert error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert error_pct(10.0, 11.0) == pytest.approx(100 / 11)


def test_waveform_to_source():
    text = " 0 1.8 0 1.7\n 1e-6 1.6 1e-6 1.5\n\n 2e-6 1.62 2e-6 1.52\n"
    source = pwl_source("vn4", "n4_drive", text, 1)
    assert source.splitlines()[0] == "vn4 n4_drive 0 pwl("
    assert "+ 1.000000000e-06 1.500000000e+00" in source
    assert source.rstrip().endswith("+ 2.000000000e-06 1.520000000e+00)")


def test_counts_and_wire():
    netlist = "".join(f"XMDIODE{unit} MD MD VSS VSS nfet\n" for unit in range(1, 16))
    netlist += "".join(f"XMOUT{unit} VL MD VSS VSS nfet\n" for unit in range(1, 10))
    assert mirror_gain(netlist) == pytest.approx(0.6)
    assert row_vddv_wire("x0 a b\ncw_vddv VDDV VSS 8f\n") == "8f"


def test_header_file_holds_every_parameter(tmp_path):
    parameters = {name: float(number) for number, name in enumerate(PARAMETERS, 1)}
    text = svh_text(parameters, ["Generated.", "Do not edit."])
    assert text.startswith("// Generated.\n// Do not edit.\n`define DIDTRA_CELL_PARAMETERS \\\n")
    for name in PARAMETERS:
        assert f".{name}({parameters[name]:.9g})" in text


def test_writes_from_runs(tmp_path):
    parameters = {name: 1.5 for name in PARAMETERS}
    for run in ("fast", "fine"):
        (tmp_path / run).mkdir()
        (tmp_path / run / "parameters.json").write_text(json.dumps(parameters))
    svh = tmp_path / "cell.svh"
    assert main(["--svh", str(svh), "--command", "signoff sim", str(tmp_path / "fast"),
                 str(tmp_path / "fine")]) == 0
    assert svh.read_text().splitlines()[1] == "// signoff sim"


# PHASE LINES AND PORTS OF THE BLOCK DECKS

def pwl_drives(text, names=None):
    """The PWL drive sources of a deck, by the line that each drives through its resistor, in us and V."""
    drives = {}
    for line in text.splitlines():
        match = re.match(r"^v\w+\s+(\w+)_drive\s+0\s+pwl\((.*)\)\s*$", line)
        if match is None or names is not None and match.group(1) not in names:
            continue
        words = match.group(2).replace("{vdd}", str(VDD)).split()
        values = [float(word[:-1]) if word.endswith("u") else float(word) for word in words]
        drives[match.group(1)] = list(zip(values[0::2], values[1::2]))
    return drives


def level(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_phase_lines_follow_the_decode():
    drives = pwl_drives((DECKS / "phase_lines.inc").read_text())
    assert set(drives) >= set(DECODE)
    for line, high in DECODE.items():
        for phase, (start, end) in PHASES.items():
            expected = VDD if phase in high else 0.0
            assert level(drives[line], (start + end) / 2) == pytest.approx(expected), (line, phase)


def test_drain_rises_once_zero_has_fallen():
    drives = pwl_drives((DECKS / "phase_lines.inc").read_text())
    zero_low = min(time for time, value in drives["zero"] if time > 3.0 and value == 0.0)
    drain_rising = max(time for time, value in drives["drain"] if value == 0.0)
    assert zero_low <= drain_rising < 3.06


def test_phase_drivers_of_the_row_blocks_follow_pre():
    pre = pwl_drives((DECKS / "phase_lines.inc").read_text())["pre"]
    for name in ("kick.sp", "trip.sp"):
        assert pwl_drives((DECKS / name).read_text(), ["pre"])["pre"] == pre, name


def ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        pytest.fail(f"no subcircuit {cell}")
    return [port.lower() for port in match.group(1).split() if "=" not in port]


def test_decks_wire_the_converter_by_its_ports():
    netlist = ROOT / "build" / "xschem" / "didtra_converter.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists")
    expected = ["vdd", "vss", "n4", "vl", "reset", "pre", "pre_b", "zero", "zero_b", "drain", "freeze",
                "fine", "fine_b"]
    assert ports(netlist.read_text(), "didtra_converter") == expected
    for name in ("pair.sp", "converter.sp"):
        lines = [line.split() for line in (DECKS / name).read_text().splitlines()
                 if line.startswith("xconverter ")]
        assert len(lines) == 1, name
        nets = dict(zip(expected, [net.lower() for net in lines[0][1:-1]]))
        assert lines[0][-1] == "didtra_converter"
        for port in expected[4:]:
            assert nets[port] == port, (name, port)


def test_cell_deck_drives_track():
    harness = (ROOT / "benches" / "harness.inc").read_text()
    expected = ports(harness, "bench_cell")
    assert expected[:7] == ["vdd", "fine", "out", "pre_drive", "se_drive", "track_drive", "clk"]
    line = next(line.split() for line in (DECKS / "cell.sp").read_text().splitlines()
                if line.startswith("xcell "))
    assert line[1:8] == ["vdd", "range", "out", "pre_drive", "se_drive", "track_drive", "clk"]


# FAILURES

def test_converter_needs_every_figure():
    figures = converter_figures()
    del figures["g5_fired_fine_low"]
    with pytest.raises(MeasurementError, match="g5_fired_fine_low"):
        converter_parameters(figures, VDD, DROPS["low"], DROPS["high"], 0.6)


def test_converter_refuses_swapped_drops():
    with pytest.raises(MeasurementError, match="high drop"):
        converter_parameters(converter_figures(), VDD, DROPS["high"], DROPS["low"], 0.6)


def test_converter_refuses_swapped_currents():
    figures = converter_figures()
    figures["supply_upper_fast_low"], figures["supply_upper_fast_high"] = \
        figures["supply_upper_fast_high"], figures["supply_upper_fast_low"]
    with pytest.raises(MeasurementError, match="grow as G5 falls"):
        converter_parameters(figures, VDD, DROPS["low"], DROPS["high"], 0.6)


def test_garbled_figure_fails():
    figures = converter_figures()
    figures["t_fired_fast_low"] = "nan"
    with pytest.raises(MeasurementError, match="t_fired_fast_low"):
        converter_parameters(figures, VDD, DROPS["low"], DROPS["high"], 0.6)


def test_kick_must_rise():
    with pytest.raises(MeasurementError, match="rise"):
        kick_levels({"vddv_none": 0.0, "vddv_one": 0.4, "vddv_two": 0.3, "vddv_three": 1.2}, VDD)


def test_trip_needs_two_slopes():
    with pytest.raises(MeasurementError, match="differ"):
        trip_parameters(trip_figures(8.3, 41.1), {"fast": 0.1, "fine": 0.1})


def test_trip_needs_the_firing_after_the_upper_crossing():
    with pytest.raises(MeasurementError, match="wait of the fine copy"):
        trip_parameters(trip_figures(8.3, -1.0), {"fast": 0.1, "fine": 0.02})


def test_pair_needs_rising_capacitance():
    with pytest.raises(MeasurementError, match="rise"):
        pair_parameters({"dvo_low": 0.2, "dvo_mid": 0.2, "dvo_high": 0.2}, {"low": 80, "mid": 40, "high": 15})


@pytest.mark.parametrize("text, message", [
    (" 0 1.8 0 1.7\n 1e-6 1.6\n", "columns"),
    (" 0 1.8 0 1.7\n 1e-6 1.6 1e-6 x\n", "not a number"),
    (" 0 1.8 0 1.7\n 0 1.6 0 1.5\n", "does not rise"),
    (" 0 1.8 0 1.7\n", "fewer than two"),
])
def test_garbled_waveform_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        pwl_source("vn4", "n4", text, 1)


def test_missing_counts_and_wire_fail():
    with pytest.raises(MeasurementError, match="0 output"):
        mirror_gain("XMDIODE1 MD MD VSS VSS nfet\n")
    with pytest.raises(MeasurementError, match="cw_vddv"):
        row_vddv_wire("x0 a b\n")


def test_error_needs_positive_times():
    with pytest.raises(MeasurementError):
        error_pct(0.0, 10.0)
    with pytest.raises(MeasurementError):
        error_pct(10.0, -1.0)


def test_header_file_needs_every_parameter():
    with pytest.raises(MeasurementError, match="TRIP_3"):
        svh_text({name: 1.0 for name in PARAMETERS if name != "TRIP_3"}, [])


def test_runs_must_agree():
    first = {name: 1.0 for name in PARAMETERS}
    with pytest.raises(MeasurementError, match="LOAD_FINE"):
        agreeing([first, dict(first, LOAD_FINE=1.1)])


def test_missing_run_fails(tmp_path, capsys):
    assert main(["--svh", str(tmp_path / "cell.svh"), "--command", "x", str(tmp_path / "none")]) == 1
    assert "parameters.json" in capsys.readouterr().err


def test_bench_refuses_a_range_other_than_0_or_1(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_FINE="2")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_ts.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_FINE must be 0 or 1" in result.stderr
    assert not (tmp_path / "pair.sp").exists()
