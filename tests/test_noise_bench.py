import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "noise_bench", Path(__file__).resolve().parent.parent / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TIME = np.arange(24001) * 0.5e-12


def run(monkeypatch, capsys, differential, density=2e-9):
    """The bench's main with every ngspice run replaced, its output carrying differential."""
    monkeypatch.setattr(bench.spice, "corner", lambda: {"dir": Path("."), "vdd": 2.5})
    monkeypatch.setattr(bench.spice, "CPU_SECONDS", {"rppd_noise": 1.0, "output_noise": 2.0, "noise": 3.0})
    monkeypatch.setattr(bench.divider, "choose_code", lambda where, f_in: (9, 1.5, {"S": 1.2, "P": 0.8}))
    monkeypatch.setattr(bench.divider, "resistor_noise", lambda where: 1.0)
    monkeypatch.setattr(bench.divider, "noise_current", lambda where, code, f_out: (5e-11, {"vn": 1e-9, "zout": 50}))
    monkeypatch.setattr(bench, "output_noise", lambda where, code, f_out: (density * 1.01, density))

    def transient(where, code, f_in, level_dbm, stop, current, name):
        assert (code, f_in, level_dbm, stop, current) == (9, 28e9, -5.0, 12e-9, 5e-11)
        half = differential(TIME) / 2
        return {"time": TIME, "out_p": 1.5 + half, "out_n": 1.5 - half}, None

    monkeypatch.setattr(bench.divider, "transient", transient)
    status = bench.main([])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def test_locked_carrier_gives_the_figure(monkeypatch, capsys):
    # 2 nV/rtHz on a 0.34 V peak: 4e-18 / 0.1156 is 3.46e-17, or -164.6 dBc/Hz
    status, lines = run(monkeypatch, capsys, lambda t: 0.34 * np.sin(2 * np.pi * 14e9 * t))
    assert status == 0
    assert lines[-1] == "additive_dbc_hz = -164.6"
    before = "\n".join(lines[:-1])
    for words in ("estimate", "out_noise_offset_v_rthz = 2e-09", "carrier_mv = 340.0", "code = 9"):
        assert words in before


def test_unlocked_carrier_gives_no_figure(monkeypatch, capsys):
    status, lines = run(monkeypatch, capsys, lambda t: 0.34 * np.sin(2 * np.pi * 14.5e9 * t))
    assert status == 1
    assert not any(line.startswith("additive_dbc_hz") for line in lines)
    assert any(line.startswith("not locked: output at 14.5000 GHz") for line in lines)


def test_silent_output_noise_raises(monkeypatch, capsys):
    with pytest.raises(bench.measure.MeasureError):
        run(monkeypatch, capsys, lambda t: 0.34 * np.sin(2 * np.pi * 14e9 * t), density=0.0)
