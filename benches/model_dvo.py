import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from didtra_bench import spice  # noqa: E402
from didtra_bench.measure import (alpha_law, injected_capacitance, transistors, with_ports,  # noqa: E402
                                  worst_error_pct)
from didtra_model.closed_form import circuit_gamma, normalised_dvo  # noqa: E402
from didtra_model.integration import integrate_transfer  # noqa: E402

CELL = "didtra_cell"
FINGERS_FF = (15, 22, 40, 80)
PAPER_GAMMA = 0.5  # the paper's weight of Q1's charge, Section III-A
SIMULATIONS_AT_ONCE = 2

# Charge packets of 0.5 uA for 10 ns (trapezoid of 1 ns edges), 5 fC
INJECT_UA = 0.5
INJECT_NS = (1.0, 9.0, 1.0)
INJECT_FC = INJECT_UA * (INJECT_NS[0] / 2 + INJECT_NS[1] + INJECT_NS[2] / 2)

# Windows, us: N1 and N2 during SETTLE (2.5 to 3.0), N3 and N4 late in TRANSFER (3.0 to 5.0).
# Each charge added in SETTLE is taken out again before the drains reconnect.
N1_WINDOW = (2.60, 2.75)
N2_WINDOW = (2.77, 2.85)
TRANSFER_WINDOW = (4.30, 4.50)
STOP_US = 5.02


# DECKS

def pulse(name, node, start_us, sign):
    rise, flat, fall = INJECT_NS
    start = start_us * 1e3
    times = [0, start, start + rise, start + rise + flat, start + rise + flat + fall]
    levels = [0, 0, sign * INJECT_UA, sign * INJECT_UA, 0]
    points = " ".join(f"{time:g}n {level:g}u" for time, level in zip(times, levels))
    return f"{name} 0 {node} pwl({points})"


def cell_deck(header, netlist, probed, cf):
    root = ROOT.as_posix()
    return f"""DIDTRA model_dvo bench: N4's drop and the node capacitances at Cf {cf} fF
.include {header}
.include {netlist}
.include {probed}
.include {root}/benches/plate.inc
.include {root}/benches/harness.inc
.include {root}/benches/phases.inc
.option method=gear

* Bench cell with N1 to N4 brought out for charge injection
.subckt probed_cell VDD FINE OUT pre_drive se_drive track_drive clk PLATE N2 N3 N4 cf=15f cp0=30f
rpre pre_drive PRE 1k
rse se_drive SE 1k
rtrack track_drive TRACK 1k
xplate PLATE didtra_plate cf={{cf}} cp0={{cp0}}
xdut VDD 0 PLATE PRE SE TRACK FINE VDD VDDV OUT N2 N3 N4 {CELL}_probed
xflop clk OUT 0 0 VDD VDD q sky130_fd_sc_hd__dfxtp_1
.ends

vdd vdd 0 {{vdd}}
vclk clk 0 0
vfast fast 0 0

* CELLS
xref vdd fast out_ref pre_drive se_drive track_drive clk bench_cell cf={cf}f
xsettle vdd fast out_settle pre_drive se_drive track_drive clk s1 s2 s3 s4 probed_cell cf={cf}f
xn4 vdd fast out_n4 pre_drive se_drive track_drive clk t1 t2 t3 t4 probed_cell cf={cf}f
xn3 vdd fast out_n3 pre_drive se_drive track_drive clk u1 u2 u3 u4 probed_cell cf={cf}f

* CHARGE INJECTION
{pulse("in1_add", "s1", N1_WINDOW[0], 1)}
{pulse("in1_remove", "s1", N1_WINDOW[1], -1)}
{pulse("in2_add", "s2", N2_WINDOW[0], 1)}
{pulse("in2_remove", "s2", N2_WINDOW[1], -1)}
{pulse("in4", "t4", TRANSFER_WINDOW[0], -1)}
{pulse("in3", "u3", TRANSFER_WINDOW[0], -1)}

.control
set num_threads=1
save vdd xref.se xref.pre xref.track xref.plate xref.xdut.n2 xref.xdut.n3 xref.xdut.n4 s1 s2 t4 u3
tran 1n {STOP_US}u 0 10n
let half = 0.5 * v(vdd)[0]

* PHASES OF THE REFERENCE CELL
meas tran t_se when v(xref.se)=$&half fall=1
meas tran t_pre when v(xref.pre)=$&half fall=1
meas tran t_track when v(xref.track)=$&half fall=1

* DVO, N4 AT THE END OF SETTLE MINUS N4 WHEN TRACK FALLS AND G5 FREEZES
meas tran n4_settle find v(xref.xdut.n4) when v(xref.pre)=$&half fall=1
meas tran n4_freeze find v(xref.xdut.n4) when v(xref.track)=$&half fall=1
meas tran n3_settle find v(xref.xdut.n3) when v(xref.pre)=$&half fall=1
meas tran n3_freeze find v(xref.xdut.n3) when v(xref.track)=$&half fall=1
let dvo_mv = 1000 * (n4_settle - n4_freeze)
let n3_drop_mv = 1000 * (n3_settle - n3_freeze)

* PACKET STEPS ON N1 AND N2, PRECHARGE TO THE END OF SETTLE
meas tran n1_precharge find v(xref.plate) when v(xref.se)=$&half fall=1
meas tran n2_precharge find v(xref.xdut.n2) when v(xref.se)=$&half fall=1
meas tran n1_settle find v(xref.plate) when v(xref.pre)=$&half fall=1
meas tran n2_settle find v(xref.xdut.n2) when v(xref.pre)=$&half fall=1
meas tran n2_freeze find v(xref.xdut.n2) when v(xref.track)=$&half fall=1
let n1_step = n1_precharge - n1_settle
let n2_step = n2_precharge - n2_settle
let n2_rise = n2_freeze - n2_settle

* INJECTED NODES AND THE REFERENCE OVER THE SAME WINDOWS
meas tran n1_a find v(s1) at={N1_WINDOW[0] - 0.005}u
meas tran n1_b find v(s1) at={N1_WINDOW[1] - 0.005}u
meas tran n1_ref_a find v(xref.plate) at={N1_WINDOW[0] - 0.005}u
meas tran n1_ref_b find v(xref.plate) at={N1_WINDOW[1] - 0.005}u
meas tran n2_a find v(s2) at={N2_WINDOW[0] - 0.005}u
meas tran n2_b find v(s2) at={N2_WINDOW[1] - 0.005}u
meas tran n2_ref_a find v(xref.xdut.n2) at={N2_WINDOW[0] - 0.005}u
meas tran n2_ref_b find v(xref.xdut.n2) at={N2_WINDOW[1] - 0.005}u
meas tran n4_a find v(t4) at={TRANSFER_WINDOW[0] - 0.005}u
meas tran n4_b find v(t4) at={TRANSFER_WINDOW[1]}u
meas tran n4_ref_a find v(xref.xdut.n4) at={TRANSFER_WINDOW[0] - 0.005}u
meas tran n4_ref_b find v(xref.xdut.n4) at={TRANSFER_WINDOW[1]}u
meas tran n3_a find v(u3) at={TRANSFER_WINDOW[0] - 0.005}u
meas tran n3_b find v(u3) at={TRANSFER_WINDOW[1]}u
meas tran n3_ref_a find v(xref.xdut.n3) at={TRANSFER_WINDOW[0] - 0.005}u
meas tran n3_ref_b find v(xref.xdut.n3) at={TRANSFER_WINDOW[1]}u

print t_se t_pre t_track dvo_mv n3_drop_mv n1_precharge n2_precharge n1_step n2_step n2_rise
print n1_a n1_b n1_ref_a n1_ref_b n2_a n2_b n2_ref_a n2_ref_b
print n4_a n4_b n4_ref_a n4_ref_b n3_a n3_b n3_ref_a n3_ref_b
.endc
.end
"""


CELL_FIGURES = ["t_se", "t_pre", "t_track", "dvo_mv", "n3_drop_mv", "n1_precharge", "n2_precharge",
                "n1_step", "n2_step", "n2_rise",
                "n1_a", "n1_b", "n1_ref_a", "n1_ref_b", "n2_a", "n2_b", "n2_ref_a", "n2_ref_b",
                "n4_a", "n4_b", "n4_ref_a", "n4_ref_b", "n3_a", "n3_b", "n3_ref_a", "n3_ref_b"]


def pair_deck(header, devices, vdd):
    lines = []
    for index, device in enumerate(devices):
        values = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
        lines.append(f"xhalf{index} drain gate source 0 {device['model']} {values}")
    halves = "\n".join(lines)
    return f"""DIDTRA model_dvo bench: one transistor of the pair, gate and drain at VDD, source swept
.include {header}
.option method=gear
vgate gate 0 {vdd}
vdrain drain 0 {vdd}
vsource source 0 0
{halves}
.control
set num_threads=1
dc vsource 0 {vdd} 2m
wrdata sweep.txt i(vsource)
let points = length(v(source))
print points
.endc
.end
"""


# MEASUREMENTS

def pair_law(header, netlist_text, folder, name, gate, source, vdd, source_step):
    devices = transistors(netlist_text, CELL, gate, source)
    figures = spice.run(pair_deck(header, devices, vdd), folder / name, name, ["points"])
    data = np.loadtxt(folder / name / "sweep.txt")
    if data.ndim != 2 or len(data) != int(figures["points"]) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{folder / name / 'sweep.txt'} does not hold the whole sweep")

    # Strong inversion below the pair's packet step, where the currents of equations 19 and 20 are taken
    alpha, cutoff, k = alpha_law(data[:, 0], data[:, 1], (source_step - 0.1, source_step))
    return dict(devices=len(devices), alpha=alpha, vth=vdd - cutoff, source_cutoff=cutoff, k=k)


def cell_figures(header, netlist, probed, folder, cf):
    name = f"cell_cf{cf}"
    figures = spice.run(cell_deck(header, netlist, probed, cf), folder / name, name, CELL_FIGURES)
    if not figures["t_se"] < figures["t_pre"] < figures["t_track"]:
        raise spice.SimulationError(f"{name}: the phases came out of order")
    c1 = injected_capacitance(INJECT_FC, (figures["n1_a"], figures["n1_b"]),
                              (figures["n1_ref_a"], figures["n1_ref_b"]))
    c2 = injected_capacitance(INJECT_FC, (figures["n2_a"], figures["n2_b"]),
                              (figures["n2_ref_a"], figures["n2_ref_b"]))
    c4 = injected_capacitance(-INJECT_FC, (figures["n4_a"], figures["n4_b"]),
                              (figures["n4_ref_a"], figures["n4_ref_b"]))
    c3 = injected_capacitance(-INJECT_FC, (figures["n3_a"], figures["n3_b"]),
                              (figures["n3_ref_a"], figures["n3_ref_b"]))
    return dict(figures, c1=c1, c2=c2, c3=c3, c4=c4)


def print_figures(suffix, figures):
    for name, value in figures.items():
        print(f"{name}_{suffix} = {value:.4f}")


def main():
    header, netlist, folder = spice.signoff_inputs()
    vdd = spice.corner_parameter("vdd")
    netlist_text = netlist.read_text()
    probed = folder / f"{CELL}_probed.spice"
    probed.write_text(with_ports(netlist_text, CELL, ["n2", "n3", "n4"], f"{CELL}_probed"))

    with ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        runs = {cf: pool.submit(cell_figures, header, netlist, probed, folder, cf) for cf in FINGERS_FF}
        cells = {cf: run.result() for cf, run in runs.items()}

    # The pair's own bias at the packet's step: gate on VDD (N3 and N4 held), source just below
    source_step = float(np.mean([cell["n2_precharge"] - cell["n2_step"] for cell in cells.values()]))
    with ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        q1 = pool.submit(pair_law, header, netlist_text, folder, "q1", "n4", "plate", vdd, source_step)
        q2 = pool.submit(pair_law, header, netlist_text, folder, "q2", "n3", "n2", vdd, source_step)
        laws = {"q1": q1.result(), "q2": q2.result()}
    alpha = float(np.mean([law["alpha"] for law in laws.values()]))
    vth = float(np.mean([law["vth"] for law in laws.values()]))
    k_ua = 1e6 * float(np.mean([law["k"] for law in laws.values()]))

    # DEVICE FIGURES
    for name, law in laws.items():
        print(f"{name}_halves = {law['devices']}")
        print(f"{name}_alpha = {law['alpha']:.4f}")
        print(f"{name}_vth_v = {law['vth']:.4f}")
        print(f"{name}_k_ua = {1e6 * law['k']:.4f}")
    print(f"source_step_v = {source_step:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"vth_v = {vth:.4f}")

    # GAMMA FROM THE CELL
    # C2 and Cp1 do not depend on the finger, so each is the mean of the four runs
    c2_cell = float(np.mean([cell["c2"] for cell in cells.values()]))
    cp1_cell = float(np.mean([cell["c4"] for cell in cells.values()]))
    gamma = circuit_gamma(c2_cell, cp1_cell)
    print(f"c2_ff = {c2_cell:.4f}")
    print(f"cp1_ff = {cp1_cell:.4f}")
    print(f"gamma = {gamma:.4f}")
    print(f"paper_gamma = {PAPER_GAMMA}")

    # DVO AT EACH FINGER
    simulated = []
    models = {"closed_form": [], "paper_gamma": [], "integration": []}
    for cf, cell in cells.items():
        c1, c2, c3, c4 = cell["c1"], cell["c2"], cell["c3"], cell["c4"]
        dq = c2 * cell["n2_step"]  # fC, from N2, which carries no finger
        full_scale = 1e3 * dq / c4  # mV
        if full_scale > 1e3 * vth:
            raise ValueError(f"dQ/Cp1 of {full_scale:.1f} mV exceeds Vth at Cf {cf} fF, "
                             "beyond the range of equation 21")
        transfer = integrate_transfer(cf, c1 - cf, c2, c4, dq, k_ua, vth, vdd, alpha, cp1_n3=c3)

        dvo = {
            "closed_form": full_scale * normalised_dvo(c1, c2, alpha, gamma),
            "paper_gamma": full_scale * normalised_dvo(c1, c2, alpha, PAPER_GAMMA),
            "integration": 1e3 * transfer.dvo,
        }
        simulated.append(cell["dvo_mv"])
        for name, value in dvo.items():
            models[name].append(value)

        print_figures(f"cf{cf}", {
            "c1_ff": c1, "c2_ff": c2, "cp1_n3_ff": c3, "cp1_n4_ff": c4,
            "n1_precharge_v": cell["n1_precharge"], "n2_precharge_v": cell["n2_precharge"],
            "n1_step_mv": 1e3 * cell["n1_step"], "n2_step_mv": 1e3 * cell["n2_step"],
            "dq_n2_fc": dq, "dq_n1_fc": c1 * cell["n1_step"], "full_scale_mv": full_scale,
            "n3_drop_mv": cell["n3_drop_mv"], "n2_rise_mv": 1e3 * cell["n2_rise"],
            "gamma_simulated": (1 - cell["dvo_mv"] / full_scale) / (c2 / c1) ** (alpha + 1),
            "gamma_integration": transfer.effective_gamma,
            "dvo_sim_mv": cell["dvo_mv"],
            **{f"dvo_{name}_mv": value for name, value in dvo.items()},
            **{f"{name}_error_pct": 100 * (value - cell["dvo_mv"]) / cell["dvo_mv"]
               for name, value in dvo.items()},
        })

    # WORST OVER THE FINGERS
    print(f"paper_gamma_error_pct = {worst_error_pct(models['paper_gamma'], simulated):.4f}")
    print(f"integration_error_pct = {worst_error_pct(models['integration'], simulated):.4f}")
    print(f"error_pct = {worst_error_pct(models['closed_form'], simulated):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_dvo: {error}", file=sys.stderr)
        sys.exit(1)
