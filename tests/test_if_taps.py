import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from slate import spice

SPEC = importlib.util.spec_from_file_location("if_taps", Path(__file__).resolve().parent.parent / "benches" / "if_taps.py")
if_taps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(if_taps)

F_IN = 28e9
PAIRS = {"tap": ("p", "n")}

# the LO source drives out_p - out_n at -0.5 through crossed dividers; the pair is two
# unequal branches to ground with a bridge between them
TOY = """* impedance toy
VLP lo_p 0 dc 0 ac 0.5
VLN lo_n 0 dc 0 ac -0.5
RAP lo_p out_n 100
RBP out_n 0 100
RAN lo_n out_p 100
RBN out_p 0 100
RP p mid 100
LP mid 0 1n
RN n 0 300
RB p n 500
"""


def expected(frequency, currents):
    """Node voltages of the toy pair for the currents into p and n."""
    branch_p = 100 + 2j * math.pi * frequency * 1e-9
    admittance = np.array([[1 / branch_p + 1 / 500, -1 / 500], [-1 / 500, 1 / 300 + 1 / 500]])
    return np.linalg.solve(admittance, np.array(currents, dtype=complex))


def polar(value):
    return pytest.approx(abs(value), rel=1e-4), pytest.approx(math.degrees(cmath.phase(value)), abs=0.01)


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy")
    deck = TOY + if_taps.sources(PAIRS) + ".control\n" + if_taps.control(PAIRS, F_IN) + ".endc\n.end\n"
    return spice.run(deck, "toy", folder)


def test_return_ratio(log):
    magnitude, phase = if_taps.read(log, PAIRS)["return"]
    assert magnitude == pytest.approx(0.5, rel=1e-4)
    assert abs(phase) == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("column, harmonic", [("diff_f_out", 1), ("diff_3f_out", 3)])
def test_differential(log, column, harmonic):
    voltage = expected(harmonic * F_IN / 2, [1, -1])
    assert if_taps.read(log, PAIRS)["tap_" + column] == polar(voltage[0] - voltage[1])


@pytest.mark.parametrize("column, harmonic", [("cm_f_in", 2), ("cm_2f_in", 4)])
def test_common_mode(log, column, harmonic):
    voltage = expected(harmonic * F_IN / 2, [0.5, 0.5])
    assert if_taps.read(log, PAIRS)["tap_" + column] == polar((voltage[0] + voltage[1]) / 2)


def test_truncated_log_fails(log):
    with pytest.raises(spice.SimulationError, match="tap_cm_2f_in"):
        if_taps.read(log[:log.index("tap_cm_2f_in_mag =")], PAIRS)


def test_trap_lines():
    text = "XCTP2 ip2 t2 cap_cmim w=4u l=4u\nXCTN2 in2 t2 cap_cmim w=4u l=4u\nXLT2 t2 gnd slate_inductor l=640p\n"
    assert if_taps.trap_lines(text).splitlines() == text.splitlines()
    with pytest.raises(spice.SimulationError, match="XLT2"):
        if_taps.trap_lines(text.replace("XLT2", "* XLT2"))
