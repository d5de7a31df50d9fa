import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import electrical_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
min_input_28g,tt,-12.0,dBm,configured
min_input_28g,slow_cold,-13.25,dBm,configured
min_input_28g,slow_hot,-8.75,dBm,configured
min_input_28g,fast_cold,-13.0,dBm,configured
vce_max,tt vdd=2.625,1.75,V,configured
vce_max,slow_hot vdd=2.625,1.87,V,configured
divide_mismatch,tt,2.00002,,configured
divide_mismatch,tt,1.99999,,configured
power_tt,tt,24.52,mW,configured
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum input at 28 GHz from 50 ohm, extracted core, held at every corner so that the worst one is included | at most -8 | -8.75 | dBm | slow_hot | -13.25 | -8.75 | met |
| largest collector-emitter voltage of any npn13G2 in the IP at the highest supply, dividing 28 GHz at 0 dBm | at most 1.5 | 1.87 | V | slow_hot | 1.75 | 1.87 | missed |
| every mismatch sample divides 28 GHz at -5 dBm | at least 1.9996, at most 2.0004 | 1.99999 | | tt | 1.99999 | 2.00002 | met |
| power_tt | at most 55 | 24.52 | mW | tt | 24.52 | 24.52 | met |
| lock range at 0 dBm with a single code, as a share of its centre frequency | at least 15 | | % | | | | no figure |
| locks at 31 GHz with 0 dBm, transistors, model's code | at least 1.9996, at most 2.0004 |  |  |  |  |  | not measured |
| largest V_CE of any npn13G2 at the highest supply, dividing 31 GHz at 0 dBm | at most 1.5 |  | V |  |  |  | not measured |
"""

# command logs of lock_31g: fast_cold does not lock, and at 2.625 V two corners stop on their time step
STOPPED = "slate.spice.SimulationError: lock failed: doAnalyses: TRAN:  Timestep too small; time = 6.696e-09\n"
LOGS = {
    "tt": "ratio = 2.000001\n",
    "slow_cold": "ratio = 1.999998\n",
    "slow_hot": "ratio = 2.0010\n",
    "fast_cold": "not locked: output at 35.4253 GHz, not f_in/2 within 200 ppm, in 6-9 ns\n",
    "tt_vdd_2.625": STOPPED,
    "slow_cold_vdd_2.625": "vce_max_v = 1.535\n",
    "slow_hot_vdd_2.625": "vce_max_v = 1.557\n",
    "fast_cold_vdd_2.625": STOPPED,
}


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "slate"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "spec" / "table.md").write_text(TABLE)
    for corner, text in LOGS.items():
        (folder / "spec" / "lock_31g" / corner).mkdir(parents=True)
        (folder / "spec" / "lock_31g" / corner / "command.log").write_text(text)
    return folder


def entry(text, row):
    """The nine cells of one row of the list table."""
    lines = text.splitlines()
    start = [number for number, line in enumerate(lines) if line.startswith("   * - ``%s``" % row)][0]
    return [line[7:] for line in lines[start:start + 9]]


def test_known_run_gives_minimum_typical_and_maximum_with_corners(run):
    text = electrical_table.table([run])
    cells = entry(text, "min_input_28g")
    assert cells[1:5] == ["-13.25 (slow_cold)", "-12.0", "-8.75 (slow_hot)", "dBm"]
    assert cells[6:] == ["extracted core", "``sensitivity_28g``", "met"]


def test_miss_is_marked_from_signoffs_verdict(run):
    cells = entry(electrical_table.table([run]), "vce_max")
    assert cells[0] == "``vce_max`` (vdd=2.625)"
    assert cells[1:4] == ["1.75 (tt)", "1.75", "1.87 (slow_hot)"]
    assert cells[8] == "miss (worst at slow_hot)"


def test_samples_and_rows_without_figure(run):
    text = electrical_table.table([run])
    assert entry(text, "divide_mismatch")[1:4] == ["1.99999 (tt)", "2 samples a corner", "2.00002 (tt)"]
    assert entry(text, "power_tt")[1:4] == ["", "24.52", ""]
    assert entry(text, "lock_range")[2] == "no figure"
    assert "``sensitivity_28g`` in ``signoff/slate.toml``: ``python3 benches/divider.py sensitivity" in text


def test_unmeasured_row_takes_the_corners_that_completed(run):
    text = electrical_table.table([run])
    cells = entry(text, "lock_31g_0dbm")
    assert cells[1:4] == ["1.999998 (slow_cold)", "2.000001", "2.0010 (slow_hot)"]
    assert cells[6] == "extracted core"
    assert cells[8] == ("met at tt and slow_cold; miss at slow_hot; "
                        "fails at fast_cold, where it does not lock (output at 35.4253 GHz, not f_in/2 within 200 ppm, "
                        "in 6-9 ns)")
    cells = entry(text, "vce_max_31g")
    assert cells[0] == "``vce_max_31g`` (vdd=2.625)"
    assert cells[1:4] == ["1.535 (slow_cold)", "", "1.557 (slow_hot)"]
    assert cells[8] == "miss at slow_cold and slow_hot; fails at tt and fast_cold, where the run stops on its time step at 6.70 ns"


def test_unmeasured_row_without_a_log_fails(run, capsys):
    (run / "spec" / "lock_31g" / "slow_cold" / "command.log").unlink()
    assert electrical_table.main([str(run)]) == 1
    assert "command.log: cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("name, old, new, words", [
    ("values.csv", "-13.25", "-13.2.5", "not a number"),
    ("values.csv", "row,where", "line,where", "columns"),
    ("values.csv", "power_tt,tt", "power_typ,tt", "not in"),
    ("table.md", "| power_tt |", "| power |", "names no rows"),
    ("table.md", "| Row |", "| Name |", "no table"),
    ("table.md", "| tt | 24.52 | 24.52 | met |", "| tt | 24.52 | met |", "columns"),
])
def test_garbled_run_fails(run, capsys, name, old, new, words):
    path = run / "spec" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert electrical_table.main([str(run)]) == 1
    assert words in capsys.readouterr().err


def test_missing_run_fails(run, capsys):
    (run / "spec" / "table.md").unlink()
    assert electrical_table.main([str(run)]) == 1
    assert "table.md: cannot read" in capsys.readouterr().err
