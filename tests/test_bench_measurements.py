import shutil
import subprocess

import pytest

from didtra_bench import spice

from conftest import ROOT

ENERGY_DECK = ROOT / "benches" / "energy.sp"
ENERGY_CELL = ROOT / "tests" / "cases" / "energy_known_cell.inc"
ROW_DECK = ROOT / "benches" / "row.sp"
ROW_CELLS = ROOT / "tests" / "cases" / "row_known.inc"
COSIM_IMAGE = ROOT / "build" / "cosim" / "didtra_control.vvp"
VDD = 1.8
PERIOD = 50e-9


def absolute_includes(deck):
    for path in ("benches/plate.inc", "spice/didtra_row.spice", "build/xschem/didtra_cell.spice"):
        deck = deck.replace(f".include {path}", f".include {ROOT / path}")
    return deck


# ENERGY INTEGRATION

def energy_deck(cell_text, fine_last_cf="120f"):
    deck = ENERGY_DECK.read_text()
    deck = deck.replace(".include build/xschem/didtra_cell.spice",
                        f".param vdd={VDD}\n.include known_cell.inc")

    # A larger last cell in the fine row puts the largest energy last there and first in the fast row
    deck = deck.replace("fine_out3 pre_drive se_drive track_drive clk vdd energy_cell cf=15f",
                        f"fine_out3 pre_drive se_drive track_drive clk vdd energy_cell cf={fine_last_cf}")
    return absolute_includes(deck), cell_text


def run_energy(folder, cell_text, **options):
    deck, cell = energy_deck(cell_text, **options)
    (folder / "known_cell.inc").write_text(cell)
    return spice.run(deck, folder, "energy", ["fast_pj", "fine_pj"])


# The stand-in draws 100 (Cp0 + Cf) VDD^2 from its supply and C VDD^2 from the TRACK driver once.
# The bench's 10 ns step integrates the 110 ns charging edges about 1% high, so 3% is kept.
def test_energy_of_known_charges(tmp_path):
    figures = run_energy(tmp_path, ENERGY_CELL.read_text())
    track_pj = 0.5 * VDD ** 2
    assert figures["fast_pj"] == pytest.approx(100 * (30 + 80) * 1e-3 * VDD ** 2 + track_pj, rel=0.03)
    assert figures["fine_pj"] == pytest.approx(100 * (30 + 120) * 1e-3 * VDD ** 2 + track_pj, rel=0.03)


def test_energy_picks_the_largest_cell_in_either_order(tmp_path):
    figures = run_energy(tmp_path, ENERGY_CELL.read_text(), fine_last_cf="40f")
    track_pj = 0.5 * VDD ** 2
    assert figures["fine_pj"] == pytest.approx(100 * (30 + 80) * 1e-3 * VDD ** 2 + track_pj, rel=0.03)


def test_energy_fails_without_a_second_conversion(tmp_path):
    cell = ENERGY_CELL.read_text().replace("119u 1.8 119.001u 0 127.5u 0 127.501u 1.8", "200u 1.8")
    assert cell != ENERGY_CELL.read_text()
    with pytest.raises(spice.SimulationError):
        run_energy(tmp_path, cell)


# ROW CODE READ-OUT

def run_row(folder, fine, row_text):
    if not COSIM_IMAGE.is_file():
        pytest.fail(f"{COSIM_IMAGE} is missing; run make cosim")

    # The image goes beside the deck, since ngspice lowercases the path in sim_args
    shutil.copy(COSIM_IMAGE, folder / "didtra_control.vvp")
    (folder / "known_row.inc").write_text(row_text)
    deck = absolute_includes(ROW_DECK.read_text())
    deck = deck.replace(f".include {ROOT / 'spice/didtra_row.spice'}",
                        f".param vdd={VDD}\n.include known_row.inc")
    deck = deck.replace(f".include {ROOT / 'build/xschem/didtra_cell.spice'}\n", "")
    deck = deck.replace(".param fine=0", f".param fine={fine}")
    deck = deck.replace("$ROOT/build/cosim/didtra_control.vvp", "./didtra_control.vvp")
    return spice.run(deck, folder, f"row{fine}", ["code_error_lsb", "code_step_lsb"])


def codes_in_log(folder, fine):
    lines = (folder / f"row{fine}.log").read_text().splitlines()
    return [int(line.split()[3]) for line in lines if line.startswith("cell ")]


# A cell that fires (n + f) counts after SE falls is captured at count n + 1, so its error is 1 - f.
@pytest.mark.parametrize("fine, times_us, least_step", [
    (0, [15.025, 12.51, 6.035, 3.02], 50),
    (1, [70.035, 45.03, 25.025, 23.505], 30),
])
def test_row_codes_of_known_pulse_widths(tmp_path, fine, times_us, least_step):
    figures = run_row(tmp_path, fine, ROW_CELLS.read_text())
    counts = [time * 1e-6 / PERIOD for time in times_us]
    expected_codes = [int(count) + 1 for count in counts]
    assert codes_in_log(tmp_path, fine) == expected_codes
    assert figures["code_error_lsb"] == pytest.approx(max(code - count for code, count
                                                          in zip(expected_codes, counts)), abs=0.05)
    assert figures["code_step_lsb"] == least_step


def test_row_fails_without_its_cells(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_row(tmp_path, 0, "* no row here\n")


# EDGE BENCH

EDGE_DECK = ROOT / "benches" / "edge.sp"
EDGE_CELL = ROOT / "tests" / "cases" / "edge_known_cell.inc"
EDGE_FIGURES = ["slow_edges_pct", "finish_en_early_pct", "finish_en_late_pct", "abort_en_early_pct",
                "abort_en_late_pct", "ts_change_pct"]


# The stand-in's Ts grows as Cp0 + Cf, which is 45 fF in the reference cell.
def edge_deck(plates=None, replace=()):
    deck = absolute_includes(EDGE_DECK.read_text())
    deck = deck.replace(f".include {ROOT / 'build/xschem/didtra_cell.spice'}",
                        f".param vdd={VDD}\n.include known_cell.inc")
    lines = deck.splitlines()
    for cell, cf in (plates or {}).items():
        index = next(i for i, line in enumerate(lines) if line.startswith(f"x{cell} "))
        lines[index] += f" cf={cf}"
    deck = "\n".join(lines) + "\n"
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    return deck


def run_edge(folder, **options):
    (folder / "known_cell.inc").write_text(EDGE_CELL.read_text())
    return spice.run(edge_deck(**options), folder, "edge", EDGE_FIGURES)


# A missing edge fails its meas, which spice.run refuses, so the figures are read from the log.
def run_edge_with_missing_edges(folder, **options):
    (folder / "known_cell.inc").write_text(EDGE_CELL.read_text())
    (folder / "edge.sp").write_text(edge_deck(**options))
    result = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "edge.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0
    return spice.require(spice.parse_figures(result.stdout), EDGE_FIGURES, folder / "edge.sp")


def test_edge_changes_of_known_plates(tmp_path):
    figures = run_edge(tmp_path, plates={"slow": "15.9f", "finish_early": "14.1f", "finish_late": "17.25f",
                                         "abort_early": "12.75f", "abort_late": "19.5f"})
    assert figures["slow_edges_pct"] == pytest.approx(2, abs=0.02)
    assert figures["finish_en_early_pct"] == pytest.approx(-2, abs=0.02)
    assert figures["finish_en_late_pct"] == pytest.approx(5, abs=0.02)
    assert figures["abort_en_early_pct"] == pytest.approx(-5, abs=0.02)
    assert figures["abort_en_late_pct"] == pytest.approx(10, abs=0.02)
    assert figures["ts_change_pct"] == pytest.approx(10, abs=0.02)


@pytest.mark.parametrize("finish_early, abort_late, largest", [
    ("9.6f", "19.5f", 12),
    ("14.1f", "20.4f", 12),
])
def test_edge_picks_the_largest_case_in_either_order(tmp_path, finish_early, abort_late, largest):
    figures = run_edge(tmp_path, plates={"finish_early": finish_early, "abort_late": abort_late})
    assert figures["ts_change_pct"] == pytest.approx(largest, abs=0.02)


# Holding PRE high until 12 us after t0 holds OUT low for 2 us past the plate's 10 us.
@pytest.mark.parametrize("old, new", [
    ("3u {vdd} 3.02u 0", "14.5u {vdd} 14.52u 0"),
    ("38u {vdd} 38.02u 0", "49.5u {vdd} 49.52u 0"),
])
def test_edge_picks_the_larger_conversion_with_slow_edges(tmp_path, old, new):
    figures = run_edge(tmp_path, replace=[(old, new)])
    assert figures["slow_edges_pct"] == pytest.approx(20, abs=0.05)
    assert figures["ts_change_pct"] == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("plates, failed", [
    ({"abort_late": "1000f"}, "abort_en_late_pct"),
    ({"reference": "1000f"}, "slow_edges_pct"),
])
def test_edge_fails_a_cell_that_never_fires(tmp_path, plates, failed):
    figures = run_edge_with_missing_edges(tmp_path, plates=plates)
    assert figures[failed] == 100
    assert figures["ts_change_pct"] == 100


def test_edge_fails_without_its_cell(tmp_path):
    (tmp_path / "known_cell.inc").write_text("* no cell here\n")
    with pytest.raises(spice.SimulationError):
        spice.run(edge_deck(), tmp_path, "edge", EDGE_FIGURES)
