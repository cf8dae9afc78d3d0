import re

import numpy as np

INSTANCE = re.compile(r"^x\S*$", re.IGNORECASE)


class MeasureError(ValueError):
    pass


# INPUT CHECKING

def _numeric(name, value):
    array = np.asarray(value)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} must be finite")
    return array


# EXTRACTED NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _subckt_body(text, cell):
    lines = _logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise MeasureError(f"the netlist defines no subcircuit {cell}")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[0].lower() == ".ends":
            return lines[start], lines[start + 1:index]
    raise MeasureError(f"subcircuit {cell} has no .ends")


def _device(line):
    words = line.split()
    drain, gate, source, body, model = words[1:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MeasureError(f"cannot read parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"device has no {key}: {line}")
    return dict(drain=drain.lower(), gate=gate.lower(), source=source.lower(), body=body.lower(),
                model=model, parameters=parameters)


# Every instance of model in cell with its gate on gate and a diffusion on source,
# turned so that its source is that net
def transistors(text, cell, gate, source, model="sky130_fd_pr__nfet_01v8"):
    _, body = _subckt_body(text, cell)
    found = []
    for line in body:
        words = line.split()
        if not INSTANCE.match(words[0]) or len(words) < 6 or words[5].lower() != model.lower():
            continue
        device = _device(line)
        if device["gate"] == gate.lower() and source.lower() in (device["drain"], device["source"]):
            if device["source"] != source.lower():
                device["drain"], device["source"] = device["source"], device["drain"]
            found.append(device)
    if not found:
        raise MeasureError(f"{cell} has no {model} with its gate on {gate} and a diffusion on {source}")
    return found


# Expose inner nets as extra ports, so that a bench can inject charge into them.
# The devices and their nets stay exactly as extracted.
def with_ports(text, cell, nets, new_name):
    header, body = _subckt_body(text, cell)
    ports = header.split()[2:]
    lowered = [port.lower() for port in ports]
    nets_in_body = {word.lower() for line in body for word in line.split()[1:]}
    for net in nets:
        if net.lower() in lowered:
            raise MeasureError(f"{net} is a port of {cell} already")
        if net.lower() not in nets_in_body:
            raise MeasureError(f"{cell} has no net {net}")
    lines = [" ".join([".subckt", new_name] + ports + list(nets))] + body + [f".ends {new_name}"]
    return "\n".join(lines) + "\n"


# ALPHA-POWER LAW

# Fit I = K (V* - V)^alpha along a sweep whose current falls as V rises. Under
# the law I/gm = (V* - V)/alpha is a straight line, whose slope gives alpha and
# whose root V* is where the law's current vanishes.
def alpha_law(swept, current, window):
    voltage = _numeric("swept voltage", swept)
    current = _numeric("current", current)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise MeasureError("the sweep's voltages and currents must be two equal 1-D arrays")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the swept voltage must rise monotonically")
    low, high = window
    inside = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 sweep points lie in {low} to {high} V")
    if np.any(current[inside] <= 0):
        raise MeasureError("the current must be positive across the fit window")

    slope = -np.gradient(current, voltage)
    if np.any(slope[inside] <= 0):
        raise MeasureError("the current must fall as the swept voltage rises across the fit window")
    line = np.polyfit(voltage[inside], current[inside] / slope[inside], 1)
    if line[0] >= 0:
        raise MeasureError("I/gm does not fall along the sweep, so the law does not apply")
    alpha = -1.0 / line[0]
    cutoff = -line[1] / line[0]
    if not 1.0 <= alpha <= 2.0:
        raise MeasureError(f"alpha {alpha:.3f} lies outside 1 to 2, so the fit window is not "
                           "in strong inversion")
    k = np.median(current[inside] / (cutoff - voltage[inside]) ** alpha)
    return float(alpha), float(cutoff), float(k)


# CHARGE INJECTION

# q over the node's step, less the reference cell's own move over the same interval
def injected_capacitance(charge, injected, reference):
    charge = float(_numeric("charge", charge))
    before, after = (float(value) for value in _numeric("injected node voltages", injected))
    reference_before, reference_after = (float(value) for value in
                                         _numeric("reference node voltages", reference))
    step = (after - before) - (reference_after - reference_before)
    if charge == 0 or step == 0 or np.sign(step) != np.sign(charge):
        raise MeasureError(f"a charge of {charge} fC moved the node by {step * 1e3:.3f} mV, "
                           "not in its own direction")
    return charge / step


# COMPARISON

def worst_error_pct(model, simulated):
    model = _numeric("model dVo", model)
    simulated = _numeric("simulated dVo", simulated)
    if model.shape != simulated.shape or model.size == 0:
        raise MeasureError("model and simulated dVo must be equal, non-empty lists")
    if np.any(simulated <= 0):
        raise MeasureError("simulated dVo must be positive (N4 falls during TRANSFER)")
    return float(np.max(100 * np.abs(model - simulated) / simulated))
