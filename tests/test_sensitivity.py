import importlib.util
from pathlib import Path

import pytest

from slate import spice

SPEC = importlib.util.spec_from_file_location(
    "divider", Path(__file__).resolve().parent.parent / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)


def search(monkeypatch, capsys, threshold):
    """Run the search against a divider that locks at threshold dBm and above."""
    levels = []

    def locks(where, code, f_in, level, stop, current, name):
        levels.append(level)
        return level >= threshold

    monkeypatch.setattr(divider, "locks", locks)
    assert divider.sensitivity(None, 9, 28e9, 5e-11) == 0
    figures = {}
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return levels, figures, lines


@pytest.mark.parametrize("threshold", [-20.0, -13.9, -9.5, -9.3, -8.0, -5.0, -4.9, -2.2, -0.2, 0.0])
def test_search_brackets_the_threshold_in_four_rounds(monkeypatch, capsys, threshold):
    levels, figures, _ = search(monkeypatch, capsys, threshold)
    assert sorted(levels[:2]) == [-9.5, -5.0]
    # a threshold in the last step under 0 dBm also takes a run at 0 dBm itself
    assert len(levels) <= (8 if threshold > -0.29 else 7) and figures["transients"] == len(levels)
    assert figures["min_input_dbm"] == figures["bracket_high_dbm"]
    if threshold > -14.0:
        assert figures["bracket_low_dbm"] < threshold <= figures["bracket_high_dbm"] + 0.005
    width = figures["bracket_high_dbm"] - figures["bracket_low_dbm"]
    assert width <= (0.251 if threshold <= -5.0 else 0.281)


def test_floor_is_reported(monkeypatch, capsys):
    _, figures, lines = search(monkeypatch, capsys, -20.0)
    assert figures["bracket_low_dbm"] == -14.0
    assert any(line.startswith("floor reached") for line in lines)


def test_top_that_never_locks_is_printed_as_such(monkeypatch, capsys):
    levels, figures, lines = search(monkeypatch, capsys, 1.0)
    assert levels[-1] == 0.0 and len(levels) == 8
    assert figures["min_input_dbm"] == 0.0
    assert any("no lock at +0.00 dBm, the top of the range" in line for line in lines)


def test_a_level_that_locks_below_one_that_does_not_is_printed(monkeypatch, capsys):
    # a divider that locks at -5 dBm and in a narrow band near -8 dBm only
    levels = []

    def locks(where, code, f_in, level, stop, current, name):
        levels.append(level)
        return level >= -5.0 or -8.1 <= level <= -7.9

    monkeypatch.setattr(divider, "locks", locks)
    assert divider.sensitivity(None, 9, 28e9, 5e-11) == 0
    out = capsys.readouterr().out
    assert "not monotonic" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["bracket_low_dbm"]) < float(figures["min_input_dbm"])


def test_stopped_run_counts_as_no_lock(monkeypatch, capsys):
    def transient(*args, **kwargs):
        raise spice.SimulationError("level failed: doAnalyses: TRAN:  Timestep too small; time = 5e-09")

    monkeypatch.setattr(divider, "transient", transient)
    assert divider.locks(None, 9, 28e9, -5.0, 20e-9, 5e-11, "level") is False
    # signoff reads ngspice's own error line as the bench failing, so only the stop time is printed
    out = capsys.readouterr().out
    assert "no lock, stopped at 5.00 ns" in out and "timestep too small" not in out.lower()


def test_other_simulation_error_is_fatal(monkeypatch):
    def transient(*args, **kwargs):
        raise spice.SimulationError("level failed: Error: unknown subckt")

    monkeypatch.setattr(divider, "transient", transient)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        divider.locks(None, 9, 28e9, -5.0, 20e-9, 5e-11, "level")


def lock_range(monkeypatch, capsys, low_edge, high_edge):
    """Run the lock-range search against a divider that locks from low_edge to high_edge."""
    tried = []

    def locks(where, code, f_in, level, stop, current, name):
        tried.append(f_in)
        return low_edge <= f_in <= high_edge

    monkeypatch.setattr(divider, "locks", locks)
    assert divider.lock_range(None, 0, 28e9, 0.0, 12e-9, 5e-11) == 0
    return tried, capsys.readouterr().out


@pytest.mark.parametrize("low_edge, high_edge", [(25.8e9, 35.8e9), (20.1e9, 35.9e9), (27.9e9, 28.1e9)])
def test_lock_range_finds_both_edges_with_the_same_eleven_runs(monkeypatch, capsys, low_edge, high_edge):
    tried, out = lock_range(monkeypatch, capsys, low_edge, high_edge)
    assert len(tried) == len(set(tried)) == 11
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    low, high = [float(word) * 1e9 for word in out.split("lock from ")[1].split(" GHz")[0].split(" to ")]
    assert low_edge <= low < low_edge + 0.25e9
    assert high_edge - 0.25e9 < high <= high_edge
    assert float(figures["range_pct"]) == pytest.approx(200 * (high - low) / (high + low), abs=0.01)


def test_lock_range_without_a_lock_at_the_centre_prints_no_figure(monkeypatch, capsys):
    tried, out = lock_range(monkeypatch, capsys, 29e9, 30e9)
    assert "no lock at the centre, 28.00 GHz" in out
    assert "range_pct" not in out
    # each side stops before its next step once the centre is known; how many
    # steps it took first depends on the threads, never more than the eleven
    assert tried.count(28e9) == 1 and len(tried) <= 11


def test_lock_range_centre_that_fails_stops_the_sides(monkeypatch):
    tried = []

    def locks(where, code, f_in, level, stop, current, name):
        tried.append(f_in)
        if f_in == 28e9:
            raise spice.SimulationError("unknown subckt")
        return True

    monkeypatch.setattr(divider, "locks", locks)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        divider.lock_range(None, 0, 28e9, 0.0, 12e-9, 5e-11)
    assert tried.count(28e9) == 1 and len(tried) <= 11
