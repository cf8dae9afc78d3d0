import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from didtra_bench import spice
from didtra_bench.measure import (MeasureError, alpha_law, injected_capacitance, transistors,
                                  with_ports, worst_error_pct)

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model_dvo.py"

NETLIST = """* two halves of Q1, one written drain first, one source first
.subckt cellx VDD VSS PLATE OUT
X1 PLATE n4 d1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 d1 n4 PLATE VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=2
X3 d2 n3 n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X4 PLATE n4 d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3
X5 PLATE VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw1 n4 VSS 1e-15
Cw2 n2 OUT 1e-16
.ends cellx
"""


# The schematic's hierarchy: the pair in a block whose ports take other names, xschem's quoted
# expressions, and a cell net named as the block's inner drain
HIERARCHY = """* pair inside a block
.subckt pair VDD VSS N1 N2 N3 N4 SETTLE
XQ1 drain1 N4 N1 VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XQ2 drain2 N3 N2 VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMS1 drain1 SETTLE N3 VDD sky130_fd_pr__pfet_01v8 l=0.3 w=1
.ends pair
.subckt cellh VDD VSS PLATE PRE
XMN1 drain1 PRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 ad='0.29 * W'
XMN2 n3 drain1 PLATE VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42
xpair VDD VSS PLATE n2 n3 n4 settle pair
.ends cellh
"""


def load_bench():
    specification = importlib.util.spec_from_file_location("model_dvo_bench", BENCH)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# NETLIST

def test_pair_halves_found_with_source_on_plate():
    devices = transistors(NETLIST, "cellx", "n4", "PLATE")
    assert len(devices) == 2
    for device in devices:
        assert (device["drain"], device["gate"], device["source"]) == ("d1", "n4", "plate")
        assert device["parameters"]["w"] == "2" and device["parameters"]["l"] == "2"
        assert device["parameters"]["ps"] == "4.58"
    assert len(transistors(NETLIST, "cellx", "n3", "n2")) == 1


@pytest.mark.parametrize("cell, gate, source", [("cellx", "n9", "plate"), ("celly", "n4", "plate"),
                                                ("cellx", "n4", "n2")])
def test_missing_device_raises(cell, gate, source):
    with pytest.raises(MeasureError):
        transistors(NETLIST, cell, gate, source)


def test_device_without_width_raises():
    with pytest.raises(MeasureError, match="no w"):
        transistors(NETLIST.replace(" w=2 l=2\nX3", " l=2\nX3"), "cellx", "n4", "plate")


def test_unterminated_cell_raises():
    with pytest.raises(MeasureError, match="no .ends"):
        transistors(NETLIST.replace(".ends cellx", ""), "cellx", "n4", "plate")


def test_inner_nets_become_ports():
    probed = with_ports(NETLIST, "cellx", ["n2", "n4"], "cellx_probed").splitlines()
    assert probed[0] == ".subckt cellx_probed VDD VSS PLATE OUT n2 n4"
    assert probed[-1] == ".ends cellx_probed"
    assert "X3 d2 n3 n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2" in probed
    assert len(probed) == 2 + 7  # seven devices and capacitors, the wrapped line joined


def test_pair_found_inside_a_block():
    q1 = transistors(HIERARCHY, "cellh", "n4", "plate")
    assert len(q1) == 1
    assert (q1[0]["drain"], q1[0]["gate"], q1[0]["source"]) == ("xpair.drain1", "n4", "plate")
    assert q1[0]["parameters"]["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert q1[0]["parameters"]["as"] == "'int((nf+2)/2) * W/nf * 0.29'"
    assert q1[0]["parameters"]["w"] == "4"
    q2 = transistors(HIERARCHY, "cellh", "n3", "n2")
    assert len(q2) == 1 and q2[0]["source"] == "n2"

    # The cell's own drain1 is not the block's
    assert len(transistors(HIERARCHY, "cellh", "drain1", "plate")) == 1
    with pytest.raises(MeasureError):
        transistors(HIERARCHY, "cellh", "n4", "drain1")


@pytest.mark.parametrize("original, garbled", [
    ("xpair VDD VSS PLATE n2 n3 n4 settle pair", "xpair VDD VSS PLATE n2 n3 n4 pair"),
    ("w=0.42 ad='0.29 * W'", "w=0.42 ad='0.29 * W"),
])
def test_garbled_hierarchy_raises(original, garbled):
    with pytest.raises(MeasureError, match="ports|unclosed"):
        transistors(HIERARCHY.replace(original, garbled), "cellh", "n4", "plate")


@pytest.mark.parametrize("nets", [["n7"], ["PLATE"], ["n2", "out"]])
def test_bad_port_raises(nets):
    with pytest.raises(MeasureError):
        with_ports(NETLIST, "cellx", nets, "cellx_probed")


# ALPHA-POWER LAW

def sweep(alpha=1.8, cutoff=1.03, k=275e-6, points=901):
    voltage = np.linspace(0.0, 1.8, points)
    law = k * np.clip(cutoff - voltage, 0, None) ** alpha
    tail = 1e-12 * np.exp(-(voltage - cutoff) / 0.036)  # weak inversion beyond the cut-off
    return voltage, np.where(voltage < cutoff, law + 1e-12, tail)


def test_alpha_law_known_answer():
    voltage, current = sweep()
    alpha, cutoff, k = alpha_law(voltage, current, (0.71, 0.81))
    assert alpha == pytest.approx(1.8, abs=2e-3)
    assert cutoff == pytest.approx(1.03, abs=1e-3)
    assert k == pytest.approx(275e-6, rel=1e-2)


def test_alpha_law_tells_square_from_linear():
    for expected in (1.2, 1.95):
        voltage, current = sweep(alpha=expected)
        assert alpha_law(voltage, current, (0.71, 0.81))[0] == pytest.approx(expected, abs=2e-3)


def test_doubled_current_doubles_k_only():
    voltage, current = sweep()
    single = alpha_law(voltage, current, (0.71, 0.81))
    double = alpha_law(voltage, 2 * current, (0.71, 0.81))
    assert double[0] == pytest.approx(single[0], rel=1e-9)
    assert double[1] == pytest.approx(single[1], rel=1e-9)
    assert double[2] == pytest.approx(2 * single[2], rel=1e-6)


def test_rising_current_raises():
    voltage, current = sweep()
    with pytest.raises(MeasureError, match="fall"):
        alpha_law(voltage, current[::-1], (0.71, 0.81))


@pytest.mark.parametrize("window", [(0.95, 1.1), (1.05, 1.2)])
def test_weak_inversion_window_raises(window):
    voltage, current = sweep()
    with pytest.raises(MeasureError):
        alpha_law(voltage, current, window)


@pytest.mark.parametrize("window", [(0.71, 0.71), (2.0, 2.5)])
def test_empty_window_raises(window):
    voltage, current = sweep()
    with pytest.raises(MeasureError, match="fewer than 5"):
        alpha_law(voltage, current, window)


def test_garbled_sweep_raises():
    voltage, current = sweep()
    with pytest.raises(MeasureError, match="equal"):
        alpha_law(voltage[:-1], current, (0.71, 0.81))
    with pytest.raises(MeasureError, match="positive"):
        alpha_law(voltage, -current, (0.71, 0.81))
    broken = current.copy()
    broken[400] = np.nan
    with pytest.raises(ValueError, match="finite"):
        alpha_law(voltage, broken, (0.71, 0.81))
    with pytest.raises(MeasureError, match="monotonically"):
        alpha_law(voltage[::-1], current, (0.71, 0.81))


# CHARGE INJECTION

def test_capacitance_known_answer():
    assert injected_capacitance(5.0, (1.0, 1.02), (1.0, 1.0)) == pytest.approx(250.0)
    assert injected_capacitance(5.0, (1.0, 1.025), (1.0, 1.005)) == pytest.approx(250.0)  # drift
    assert injected_capacitance(-5.0, (1.6, 1.58), (1.6, 1.6)) == pytest.approx(250.0)


@pytest.mark.parametrize("charge, injected, reference", [
    (5.0, (1.02, 1.0), (1.0, 1.0)),  # swapped edges
    (-5.0, (1.0, 1.02), (1.0, 1.0)),  # wrong sign
    (5.0, (1.0, 1.0), (1.0, 1.0)),  # no step
    (5.0, (1.0, float("nan")), (1.0, 1.0)),
    (5.0, ("1.0", 1.02), (1.0, 1.0)),
    (0.0, (1.0, 1.02), (1.0, 1.0)),
])
def test_garbled_capacitance_raises(charge, injected, reference):
    with pytest.raises(ValueError):
        injected_capacitance(charge, injected, reference)


def test_injection_on_a_known_capacitor(tmp_path):
    bench = load_bench()
    assert bench.INJECT_FC == pytest.approx(5.0, abs=1e-12)  # 0.5 uA x (0.5 + 9 + 0.5) ns
    deck = f"""charge injection on 250 fF beside a reference
c1 node 0 250f
c2 reference 0 250f
r1 node 0 1t
r2 reference 0 1t
{bench.pulse("iadd", "node", 0.1, 1)}
.control
set num_threads=1
tran 0.1n 0.3u
meas tran a find v(node) at=0.095u
meas tran b find v(node) at=0.2u
meas tran ref_a find v(reference) at=0.095u
meas tran ref_b find v(reference) at=0.2u
print a b ref_a ref_b
.endc
.end
"""
    figures = spice.run(deck, tmp_path, "inject", ["a", "b", "ref_a", "ref_b"])
    capacitance = injected_capacitance(bench.INJECT_FC, (figures["a"], figures["b"]),
                                       (figures["ref_a"], figures["ref_b"]))
    assert capacitance == pytest.approx(250.0, rel=5e-3)


def test_cell_deck_settings():
    bench = load_bench()
    deck = bench.cell_deck(Path("/h.spice"), Path("/n.spice"), Path("/p.spice"), 15)
    assert deck.splitlines()[0].startswith("DIDTRA model_dvo bench")
    for line in ("set num_threads=1", ".option method=gear", ".include /h.spice", ".include /n.spice",
                 "cf=15f", "rtrack track_drive TRACK 1k",
                 "meas tran n4_settle find v(xref.xdut.n4) when v(xref.pre)=$&half fall=1",
                 "meas tran n4_freeze find v(xref.xdut.n4) when v(xref.track)=$&half fall=1"):
        assert line in deck
    assert "hold" not in deck.lower()


def edges(source):
    """Times in us at which each phase driver of benches/phases.inc starts a move, with its level after it."""
    text = (Path(__file__).resolve().parents[1] / "benches" / "phases.inc").read_text()
    match = next(re.match(r".*pwl\((.*)\)", line) for line in text.splitlines()
                 if line.startswith(f"v{source}_drive "))
    words = match.group(1).replace("{vdd}", "1.8").split()
    points = [(float(time.rstrip("u")), float(value)) for time, value in zip(words[0::2], words[1::2])]
    return [(start[0], end[1]) for start, end in zip(points, points[1:]) if start[1] != end[1]]


def test_windows_lie_in_their_phases():
    bench = load_bench()
    t0 = next(time for time, after in edges("se") if after == 0.0)
    transfer = next(time for time, after in edges("pre") if after == 0.0)
    convert = next(time for time, after in edges("track") if after == 0.0)
    assert (t0, transfer, convert) == pytest.approx((2.5, 3.0, 5.0))
    injection_us = sum(bench.INJECT_NS) / 1e3
    assert t0 < bench.N1_WINDOW[0] < bench.N1_WINDOW[1] + injection_us < bench.N2_WINDOW[0]
    assert bench.N2_WINDOW[1] + injection_us < transfer
    assert transfer < bench.TRANSFER_WINDOW[0] < bench.TRANSFER_WINDOW[1] < convert < bench.STOP_US


# COMPARISON

@pytest.mark.parametrize("model, simulated", [([110.0, 95.0], [100.0, 100.0]),
                                              ([95.0, 110.0], [100.0, 100.0])])
def test_worst_error_both_orders(model, simulated):
    assert worst_error_pct(model, simulated) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_unequal_values(order):
    model = [105.0, 230.0][::order]
    simulated = [100.0, 200.0][::order]
    assert worst_error_pct(model, simulated) == pytest.approx(15.0)


@pytest.mark.parametrize("model, simulated", [([1.0], [0.0]), ([1.0, 2.0], [1.0]), ([], []),
                                              ([1.0], [float("nan")]), (["1"], [1.0]),
                                              ([1.0], [-2.0])])
def test_garbled_comparison_raises(model, simulated):
    with pytest.raises(ValueError):
        worst_error_pct(model, simulated)


# BENCH EXIT STATUS

def run_bench(environment):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH)], env=dict(clean, **environment),
                          capture_output=True, text=True, timeout=60)


def test_bench_outside_signoff_fails():
    result = run_bench({})
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "error_pct" not in result.stdout


def run_bench_on(folder, header_text, netlist_text):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    return run_bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                      "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"})


def test_bench_on_garbled_netlist_fails(tmp_path):
    result = run_bench_on(tmp_path, "* no models\n", ".subckt other a b\nr1 a b 1k\n.ends other\n")
    assert result.returncode == 1
    assert "no subcircuit didtra_cell" in result.stderr
    assert "error_pct" not in result.stdout


def test_bench_fails_when_ngspice_fails(tmp_path):
    # No models in the header, so ngspice cannot build the flop load and stops
    result = run_bench_on(tmp_path, ".param vdd=1.8\n",
                          ".subckt didtra_cell VDD VSS PLATE PRE SE TRACK FINE EN VDDV OUT\n"
                          "r2 n2 VSS 1meg\nr3 n3 VSS 1meg\nr4 n4 VSS 1meg\nr5 PLATE VSS 1meg\n"
                          ".ends didtra_cell\n")
    assert result.returncode == 1
    assert "model_dvo:" in result.stderr
    assert "error_pct" not in result.stdout
