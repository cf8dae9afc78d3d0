import shutil
import subprocess
from pathlib import Path

import pytest

from didtra_bench import spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "didtra_cell_model.sv"
BENCH = ROOT / "benches" / "model_ts" / "cell_model_bench.sv"
FIXED = ROOT / "tests" / "cases" / "didtra_cell_fixed.svh"


# A bench that drives {PRE, SE, TRACK, EN} through a list of steps and reports OUT
SEQUENCE_BENCH = """`timescale 1ns/1ps
`include "didtra_cell_parameters.svh"
module sequence_bench;
    logic [3:0] pins = 4'b1001;
    logic       out;
    real        kick;
    real        first_rise = -1000.0;

    didtra_cell_model #(`DIDTRA_CELL_PARAMETERS) dut (
        .PRE(pins[3]), .SE(pins[2]), .TRACK(pins[1]), .FINE(1'b0), .EN(pins[0]),
        .CF(15.0), .VDDV(kick), .KICK(kick), .OUT(out)
    );

    always @(posedge out) if (first_rise < 0.0) first_rise = $realtime;

    initial begin
{steps}
        #20000;
        $display("first_rise_us = %.6f", first_rise / 1000.0);
        $display("out_at_end = %0d", out);
        $finish;
    end
endmodule
"""


def compile_and_run(folder, parameters, bench, *plusargs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    shutil.copy(parameters, folder / "didtra_cell_parameters.svh")
    subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "model.vvp", str(MODEL), str(bench)],
                   cwd=folder, check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", "model.vvp", *plusargs], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return spice.parse_figures(result.stdout)


def run_model(folder, parameters, fine, cf):
    return compile_and_run(folder, parameters, BENCH, f"+fine={fine}", f"+cf={cf}")["ts_us"]


def run_sequence(folder, steps):
    """Steps are (ns after the previous step, {PRE, SE, TRACK, EN} as four bits)."""
    lines = "\n".join(f"        #{delay} pins = 4'b{code};" for delay, code in steps)
    bench = folder / "sequence_bench.sv"
    bench.write_text(SEQUENCE_BENCH.replace("{steps}", lines))
    figures = compile_and_run(folder, FIXED, bench)
    return figures["first_rise_us"], figures["out_at_end"]


# KNOWN ANSWER
# Ts = SETTLE 0.5 us + the decode's 1 ns + START / Q5 + the ramp to the trip point + the Schmitt delay.
# Fast: the ramp falls at 0.6 * 10 / 60 = 0.1 V/us for 1.0 V, 10 us.
# Fine: 0.6 * 10 / 240 = 0.025 V/us at VDD, bend 0.01 / 0.05 = 0.2 per V, so
# (1 - exp(-0.2)) / (0.025 * 0.2) = 0.1812692 / 0.005 = 36.25385 us.
@pytest.mark.parametrize("fine, expected", [(0, 0.5 + 0.001 + 2.0 + 10.0 + 0.1),
                                            (1, 0.5 + 0.001 + 3.0 + 36.25385 + 0.1)])
def test_one_conversion(tmp_path, fine, expected):
    assert run_model(tmp_path, FIXED, fine, 15.0) == pytest.approx(expected, abs=2e-4)


# PHASE DECODE
# The cell benches' phases: PRECHARGE at 0.5 us, ISOLATE at 2.45 us, SETTLE (t0) at 2.5 us,
# TRANSFER at 3 us and CONVERT at 5 us. With the round parameters OUT rises 12.601 us after t0.
SIX_PHASES = [(500, "1101"), (1950, "1111"), (50, "1011"), (500, "0011"), (2000, "0001")]


def test_six_phases_fire_at_the_known_time(tmp_path):
    first_rise, out = run_sequence(tmp_path, SIX_PHASES)
    assert first_rise == pytest.approx(2.5 + 12.601, abs=2e-4)
    assert out == 1


@pytest.mark.parametrize("skipped", [1, 2, 3])
def test_a_skipped_phase_never_fires(tmp_path, skipped):
    steps = [step for index, step in enumerate(SIX_PHASES) if index != skipped]
    assert run_sequence(tmp_path, steps) == (-1, 0)


# After OUT has risen, CONVERT holds it, while the unused codes and EN low reset the cell
@pytest.mark.parametrize("code, out", [("0001", 1), ("0101", 0), ("0111", 0), ("0000", 0)])
def test_codes_after_firing(tmp_path, code, out):
    first_rise, out_at_end = run_sequence(tmp_path, SIX_PHASES + [(12000, code)])
    assert first_rise == pytest.approx(2.5 + 12.601, abs=2e-4)
    assert out_at_end == out


# COMMITTED PARAMETERS

@pytest.mark.parametrize("fine", [0, 1])
def test_committed_parameters_convert(tmp_path, fine):
    assert 0 < run_model(tmp_path, ROOT / "model" / "didtra_cell_tt.svh", fine, 15.0) < 200
