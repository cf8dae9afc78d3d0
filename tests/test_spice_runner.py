import math

import pytest

from didtra_bench import spice

RC_DECK = """RC step
v1 in 0 pwl(0 0 1n 1)
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
tran 0.1n 100n
meas tran half when v(out)=0.5 rise=1
let tau_ns = (half - 0.5n) / ln(2) * 1e9
print tau_ns
{extra}
.endc
.end
"""


# KNOWN ANSWER

def test_rc_time_constant(tmp_path):
    figures = spice.run(RC_DECK.format(extra=""), tmp_path, "rc", ["tau_ns"])
    assert figures["tau_ns"] == pytest.approx(10.0, rel=0.03)


def test_parse_takes_only_plain_figures():
    text = "tau_ns = 1.0e1\nhalf = 5.0e-09 targ= 5.0e-09\nbench.gain = -2.5\nnoise\n"
    assert spice.parse_figures(text) == {"tau_ns": 10.0, "bench.gain": -2.5}


# FAILURES

def test_failed_measure_raises(tmp_path):
    deck = RC_DECK.format(extra="meas tran never when v(out)=2 rise=1")
    with pytest.raises(spice.SimulationError, match="never|measure"):
        spice.run(deck, tmp_path, "rc", ["tau_ns"])


def test_missing_figure_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="no value for gain"):
        spice.run(RC_DECK.format(extra=""), tmp_path, "rc", ["tau_ns", "gain"])


def test_garbled_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("garbled\nr1 a\n.control\ntran 1n\nprint x\n.endc\n.end\n", tmp_path, "bad", ["x"])


def test_signoff_inputs_need_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.signoff_inputs()


def test_corner_parameter_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert math.isclose(spice.corner_parameter("vdd"), 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.corner_parameter("vdd")
