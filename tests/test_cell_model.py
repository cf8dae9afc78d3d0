import shutil
import subprocess
from pathlib import Path

import pytest

from didtra_bench import spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "didtra_cell_model.sv"
BENCH = ROOT / "benches" / "model_ts" / "cell_model_bench.sv"
FIXED = ROOT / "tests" / "cases" / "didtra_cell_fixed.svh"


def run_model(folder, parameters, fine, cf):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    shutil.copy(parameters, folder / "didtra_cell_parameters.svh")
    subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "model.vvp", str(MODEL), str(BENCH)],
                   cwd=folder, check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", "model.vvp", f"+fine={fine}", f"+cf={cf}"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return spice.parse_figures(result.stdout)["ts_us"]


# KNOWN ANSWER
# Ts = SETTLE 0.5 us + the decode's 1 ns + START / Q5 + the ramp to the trip point + the Schmitt delay.
# Fast: the ramp falls at 0.6 * 10 / 60 = 0.1 V/us for 1.0 V, 10 us.
# Fine: 0.6 * 10 / 240 = 0.025 V/us at VDD, bend 0.01 / 0.05 = 0.2 per V, so
# (1 - exp(-0.2)) / (0.025 * 0.2) = 0.1812692 / 0.005 = 36.25385 us.
@pytest.mark.parametrize("fine, expected", [(0, 0.5 + 0.001 + 2.0 + 10.0 + 0.1),
                                            (1, 0.5 + 0.001 + 3.0 + 36.25385 + 0.1)])
def test_one_conversion(tmp_path, fine, expected):
    assert run_model(tmp_path, FIXED, fine, 15.0) == pytest.approx(expected, abs=2e-4)


# COMMITTED PARAMETERS

@pytest.mark.parametrize("fine", [0, 1])
def test_committed_parameters_convert(tmp_path, fine):
    assert 0 < run_model(tmp_path, ROOT / "model" / "didtra_cell_tt.svh", fine, 15.0) < 200
