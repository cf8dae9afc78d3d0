import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


# SIGNOFF ENVIRONMENT

def signoff_inputs():
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set; run this bench through signoff")
        path = Path(value)
        if not path.exists():
            raise SimulationError(f"{name} names {path}, which does not exist")
        paths[name] = path
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def corner_parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not a number: {value!r}") from None


# OUTPUT

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise SimulationError(f"{source} printed no value for {', '.join(missing)}")
    return {name: figures[name.lower()] for name in names}


# RUN

# Check the log as well as the exit code: ngspice -b exits 0 after a failed
# measure, which it reports only as text.
def run(deck, folder, name, expect):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with exit code {result.returncode} on {deck_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "meas" in lowered and "failed" in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return require(parse_figures(result.stdout), expect, deck_path)
