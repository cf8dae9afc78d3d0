import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "didtra_control.sv"
BENCH = ROOT / "tests" / "rtl" / "didtra_control_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$", re.MULTILINE)


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def run_bench(folder, *plusargs):
    require("iverilog")
    require("vvp")
    image = folder / "didtra_control_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(BENCH)],
        check=True, capture_output=True, text=True, timeout=120,
    )
    result = subprocess.run(
        ["vvp", "-n", str(image), *plusargs],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    summaries = SUMMARY.findall(result.stdout)
    assert len(summaries) == 1, result.stdout + result.stderr
    passed, failed = (int(number) for number in summaries[0])
    return result, passed, failed


def run_smoke(folder, image):
    require("ngspice")

    # Copy the image beside the deck: ngspice lowercases sim_args, so an absolute path
    # with capitals in it (a clone in /tmp/tmp.Ab12) names a file that does not exist.
    if image.is_file():
        shutil.copy(image, folder / "didtra_control.vvp")
    deck = folder / "cosim_smoke.sp"
    deck.write_text(SMOKE_DECK.read_text().replace("$ROOT/build/cosim/didtra_control.vvp",
                                                   "./didtra_control.vvp"))
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


# ICARUS BENCH
def test_bench_passes(tmp_path):
    result, passed, failed = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout
    assert failed == 0, result.stdout
    assert passed >= 100
    assert "reset_unknowns = 0" in result.stdout
    assert result.stdout.strip().splitlines()[-1] == f"{passed} passed, 0 failed"


def test_bench_catches_shifted_code(tmp_path):
    result, passed, failed = run_bench(tmp_path, "+shift_expect")
    assert result.returncode != 0
    assert failed == 3, result.stdout
    assert result.stdout.count("CODE0") == 3


# SYNTHESIS
def test_yosys_read_slang_synthesis(tmp_path):
    require("yosys")
    result = subprocess.run(
        ["yosys", "-p", f"read_slang {DESIGN}; synth -top didtra_control"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert re.search(r"^Warning:", result.stdout, re.MULTILINE) is None
    assert "Found and reported 0 problems" in result.stdout


# NGSPICE CO-SIMULATION
@pytest.fixture(scope="module")
def cosim_image():
    require("make")
    require("iverilog")
    subprocess.run(
        ["make", "-f", "rtl/build.mk", "cosim"],
        cwd=ROOT, check=True, capture_output=True, text=True, timeout=120,
    )
    return ROOT / "build" / "cosim" / "didtra_control.vvp"


def test_cosim_smoke_codes(tmp_path, cosim_image):
    assert cosim_image.is_file()
    result, figures = run_smoke(tmp_path, cosim_image)
    assert result.returncode == 0, result.stdout + result.stderr
    codes = [figures.get(f"code{cell}") for cell in range(4)]
    assert codes == [11, 17, 30, 60], result.stdout
    assert [figures.get(f"overflow{cell}") for cell in range(4)] == [0, 0, 0, 0]

    # SE falls at clock edge 53 (2675.5 ns) plus the bridge and d_cosim delays
    se_fall = figures["se_fall_ns"]
    assert se_fall == pytest.approx(2678.2, abs=2.0)
    assert se_fall - figures["se_rise_ns"] == pytest.approx(40 * 50, abs=1.0)
    assert se_fall - figures["track_rise_ns"] == pytest.approx(1 * 50, abs=1.0)
    assert figures["pre_fall_ns"] - se_fall == pytest.approx(10 * 50, abs=1.0)
    assert figures["track_fall_ns"] - se_fall == pytest.approx(50 * 50, abs=1.0)
    assert figures["done_rise_ns"] - se_fall == pytest.approx(63 * 50, abs=1.0)


def test_cosim_smoke_without_image_fails(tmp_path):
    result, figures = run_smoke(tmp_path, tmp_path / "missing.vvp")
    assert result.returncode != 0
    assert figures.get("se_fall_ns", -1) < 0
