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


# NETLIST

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


# Split at blanks outside quotes and braces, since xschem writes ad='int((nf+1)/2) * W/nf * 0.29'
def _words(line):
    words, current, closing = [], "", None
    for character in line:
        if closing is not None:
            current += character
            if character == closing:
                closing = None
        elif character in "'{":
            current += character
            closing = "'" if character == "'" else "}"
        elif character.isspace():
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if closing is not None:
        raise MeasureError(f"unclosed {closing} in: {line}")
    if current:
        words.append(current)
    return words


def _subckts(text):
    found = {}
    lines = _logical_lines(text)
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            for end in range(index + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    break
            else:
                raise MeasureError(f"subcircuit {words[1]} has no .ends")
            found[name] = (lines[index], lines[index + 1:end])
            index = end
        index += 1
    return found


def _subckt_body(text, cell):
    found = _subckts(text)
    if cell.lower() not in found:
        raise MeasureError(f"the netlist defines no subcircuit {cell}")
    return found[cell.lower()]


# An instance's nets and model (or subcircuit) come before its first parameter
def _instance(line):
    words = _words(line)
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    parameters = {}
    for word in words[1 + len(positional):]:
        if "=" not in word:
            raise MeasureError(f"cannot read parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if len(positional) < 2:
        raise MeasureError(f"instance has no nets: {line}")
    return [net.lower() for net in positional[:-1]], positional[-1], parameters


def _device(line, nets, model, parameters):
    if len(nets) != 4:
        raise MeasureError(f"a transistor needs four nets: {line}")
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"device has no {key}: {line}")
    drain, gate, source, body = nets
    return dict(drain=drain, gate=gate, source=source, body=body, model=model, parameters=parameters)


# Walk cell and the subcircuits it instantiates, naming each net as seen from the top
def _walk(subckts, cell, outer, prefix, model):
    _, body = subckts[cell]
    for line in body:
        name = line.split()[0]
        if not INSTANCE.match(name):
            continue
        nets, reference, parameters = _instance(line)
        seen = [outer.get(net, prefix + net) for net in nets]
        if reference.lower() == model.lower():
            yield _device(line, seen, reference, parameters)
        elif reference.lower() in subckts:
            ports = [port.lower() for port in subckts[reference.lower()][0].split()[2:]
                     if "=" not in port]
            if len(ports) != len(seen):
                raise MeasureError(f"{name} gives {len(seen)} nets to {reference}, which has "
                                   f"{len(ports)} ports")
            yield from _walk(subckts, reference.lower(), dict(zip(ports, seen)),
                             f"{prefix}{name.lower()}.", model)


# Every instance of model in cell, or in a subcircuit that it instantiates, with its gate
# on gate and a diffusion on source (nets of cell), turned so that its source is that net
def transistors(text, cell, gate, source, model="sky130_fd_pr__nfet_01v8"):
    subckts = _subckts(text)
    if cell.lower() not in subckts:
        raise MeasureError(f"the netlist defines no subcircuit {cell}")
    found = []
    for device in _walk(subckts, cell.lower(), {}, "", model):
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
