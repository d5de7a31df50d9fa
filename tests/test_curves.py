import shutil
import sys
from pathlib import Path

import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import curves  # noqa: E402
import sweep_tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "min_input.csv"
HEAD = "# made up for this test\n"
POWER = HEAD + """corner,level_dbm,status,swing_mv,swing_fundamental_mv,out_mean_mv,reason
tt,-14,no lock,,80.5,1.0,"smallest cycle peak 90.1 mV, under 150 mV, in 6-9 ns"
tt,-12,locked,310.0,402.0,0.5,ratio 2.000001
tt,-10,stopped,,,,"power_m10 failed: Timestep too small"
slow_hot,-14,locked,300.0,390.0,-2.0,ratio 2.000002
slow_hot,,failed,,,,signoff sim exit 1
"""
PERIOD = HEAD + """corner,time_ps,out_p_mv,out_n_mv,out_diff_mv,status
tt,0.00,1600.0,1600.0,0.0,locked (ratio 2.000003)
tt,35.71,1800.0,1400.0,400.0,locked (ratio 2.000003)
tt,71.43,1600.0,1600.0,0.0,locked (ratio 2.000003)
"""
POLES = HEAD + "corner,code,f_f_ghz,status\n" + "".join("tt,%d,%.3f,\n" % (code, 40 - code) for code in range(16))


@pytest.fixture
def folder(tmp_path):
    shutil.copy(CASE, tmp_path / "min_input.csv")
    (tmp_path / "output_power.csv").write_text(POWER)
    (tmp_path / "output_period.csv").write_text(PERIOD)
    (tmp_path / "filter_poles.csv").write_text(POLES)
    return tmp_path


def test_every_curve_is_a_small_png(folder):
    assert curves.main([str(folder)]) == 0
    for name in ("min_input", "output_power", "filter_poles", "output_period"):
        height, width = image.imread(folder / ("curve_%s.png" % name)).shape[:2]
        assert (width, height) == (640, 420)


def test_power_rows_keep_no_lock_stopped_and_failed(folder):
    rows = curves.power_rows(folder / "output_power.csv")
    assert [row["status"] for row in rows] == ["no lock", "locked", "stopped", "locked", "failed"]
    assert rows[0]["swing_mv"] is None and rows[0]["swing_fundamental_mv"] == 80.5
    assert rows[4]["level_dbm"] is None


def test_missing_csv_fails_and_names_it(folder, capsys):
    (folder / "filter_poles.csv").unlink()
    assert curves.main([str(folder)]) == 1
    assert "filter_poles.csv: cannot read" in capsys.readouterr().err
    # the others are still drawn
    assert (folder / "curve_output_power.png").is_file()


@pytest.mark.parametrize("name, old, new, words", [
    ("filter_poles.csv", "tt,3,37.000,", "tt,3,37.0x0,", "f_f_ghz is not a number"),
    ("filter_poles.csv", "tt,3,37.000,", "tt,3,,", "f_f_ghz is not a number"),
    ("filter_poles.csv", "tt,3,37.000,", "tt,3,37.000", "3 columns, expected 4"),
    ("filter_poles.csv", "tt,3,37.000,", "typical,3,37.000,", "unknown corner"),
    ("filter_poles.csv", "code,f_f_ghz", "code,f_ghz", "columns"),
    ("output_period.csv", "# made up for this test\n", "", "no '#' lines"),
    ("output_power.csv", "tt,-12,locked,310.0", "tt,-12,locked,", "locked row at -12.0 dBm has no swing_mv"),
    ("output_power.csv", "tt,-12,locked", "tt,-12,lock", "unknown status"),
    ("min_input.csv", "tt,28,extracted core", "tt,28,extracted", "unknown view"),
    ("min_input.csv", "tt,28,extracted core,-12.00", "tt,28,extracted core,nan", "out of range"),
])
def test_garbled_csv_fails(folder, capsys, name, old, new, words):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert curves.main([str(folder)]) == 1
    assert words in capsys.readouterr().err


def test_header_only_fails(folder):
    (folder / "output_period.csv").write_text(HEAD + "corner,time_ps,out_p_mv,out_n_mv,out_diff_mv,status\n")
    with pytest.raises(curves.CurveError, match="no rows"):
        curves.output_period(folder)


# collecting the runs of make sweeps

def log(runs, bench, corner, body, status, config="studies/sweeps.toml"):
    command = "signoff sim %s %s --corner %s --samples 0" % (config, bench, corner)
    text = "command: %s\n%s" % (command, body)
    if status is not None:
        text += "exit: %d\n" % status
    (runs / ("%s.%s.txt" % (bench, corner))).write_text(text)


def filter_printed(runs, corner, text):
    folder = runs / ("run.filter.%s" % corner) / "spec" / "filter" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def bench_csv(runs, bench, corner, text):
    folder = runs / ("run.%s.%s" % (bench, corner)) / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / ("output_%s.csv" % bench)).write_text(text)


def test_collected_tables_keep_failures_and_name_their_commands(tmp_path):
    runs, doc = tmp_path / "runs", tmp_path / "doc"
    runs.mkdir()
    doc.mkdir()
    fields = "corner,level_dbm,status,swing_mv,swing_fundamental_mv,out_mean_mv,reason\n"
    bench_csv(runs, "power", "tt", fields + "tt,-14,locked,300.0,400.0,1.0,ratio 2.000001\n")
    log(runs, "power", "tt", "", 0)
    log(runs, "power", "slow_hot", "Traceback\n", 1)
    bench_csv(runs, "period", "tt", "corner,time_ps,out_p_mv,out_n_mv,out_diff_mv,status\n"
              "tt,0.00,1600.0,1600.0,0.0,locked (ratio 2.000003)\n")
    log(runs, "period", "tt", "", 0)
    poles = "".join("f_f_ghz_code%d = %.3f\n" % (code, 40 - code) for code in range(16))
    filter_printed(runs, "tt", poles)
    log(runs, "filter", "tt", "filter tt: f_f_ghz_code0=40\n", 0, "signoff/slate.toml")
    filter_printed(runs, "fast_cold", poles.replace("f_f_ghz_code7 = 33.000\n", ""))
    log(runs, "filter", "fast_cold", "", None, "signoff/slate.toml")

    assert sweep_tables.main([str(runs), str(doc)]) == 1
    power = (doc / "output_power.csv").read_text().splitlines()
    assert power[1] == "# signoff sim studies/sweeps.toml power --corner tt --samples 0"
    assert power[2] == "# signoff sim studies/sweeps.toml power --corner slow_hot --samples 0"
    assert power[4].startswith("tt,-14,locked,300.0")
    assert power[5].startswith("slow_hot,,failed,,,,signoff sim exit 1 (")
    rows = curves.read_table(doc / "filter_poles.csv")
    assert [row["corner"] for row in rows] == ["tt"] * 16 + ["fast_cold"] * 17
    assert rows[16 + 7]["f_f_ghz"] is None and "no f_f_ghz_code7" in rows[16 + 7]["status"]
    assert "exit missing" in rows[-1]["status"]
    assert rows[3]["f_f_ghz"] == 37.0
    assert curves.read_table(doc / "output_period.csv")[0]["out_p_mv"] == 1600.0


def test_collected_tables_of_clean_runs_pass(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    poles = "".join("f_f_ghz_code%d = %.3f\n" % (code, 40 - code) for code in range(16))
    filter_printed(runs, "tt", poles)
    log(runs, "filter", "tt", "", 0, "signoff/slate.toml")
    bench_csv(runs, "period", "tt", "corner,time_ps,out_p_mv,out_n_mv,out_diff_mv,status\n"
              "tt,0.00,1600.0,1600.0,0.0,locked (ratio 2.000003)\n")
    log(runs, "period", "tt", "", 0)
    fields = "corner,level_dbm,status,swing_mv,swing_fundamental_mv,out_mean_mv,reason\n"
    bench_csv(runs, "power", "tt", fields + "tt,-14,stopped,,,,power_m14 failed: Timestep too small\n")
    log(runs, "power", "tt", "", 0)
    bench_csv(runs, "model_curve", "tt", "corner,f_in_ghz,view,min_input_dbm,status\ntt,28,model,-10.35,\n")
    log(runs, "model_curve", "tt", "", 0)
    whole = tmp_path / "whole"
    for bench, corner, _ in sweep_tables.TRANSISTOR_POINTS:
        figure = "transistors_dbm" if bench.startswith("model") else "min_input_dbm"
        (whole / bench / corner).mkdir(parents=True)
        (whole / bench / corner / "command.log").write_text("%s = -12.04\n" % figure)
    band = "corner,f_in_ghz,code,status,ratio,vce_max_v,vce_device,vbc_max_v,vbc_device,reason\n"
    bench_csv(runs, "band", "tt", band + "tt,25,8,locked,2.000001,1.812,switch1p at 0.612 ns,0.231,"
                                         "follower_p at 11.5 ns,\n")
    log(runs, "band", "tt", "", 0)
    assert sweep_tables.main([str(runs), str(tmp_path), str(whole)]) == 0
    assert "-12.04" in (tmp_path / "min_input.csv").read_text()
    listed = (tmp_path / "band_lock.rst").read_text().splitlines()
    assert listed[0].startswith(".. Written by doc/sweep_tables.py")
    assert listed[1] == "   signoff sim studies/sweeps.toml band --corner tt --samples 0"
    assert listed[-10:-7] == ["   * - tt", "     - 25", "     - 8"] and listed[-1] == "     -"

    # a missing run fails as loudly as any other sweep's
    (runs / "band.tt.txt").unlink()
    assert sweep_tables.main([str(runs), str(tmp_path), str(whole)]) == 1


def test_log_without_command_fails(tmp_path):
    (tmp_path / "filter.tt.txt").write_text("f_f_ghz_code0 = 40.0\n")
    with pytest.raises(sweep_tables.SweepError, match="no command line"):
        sweep_tables.main([str(tmp_path), str(tmp_path)])


def test_filter_run_without_its_folder_gives_a_failure_row_a_code(tmp_path):
    log(tmp_path, "filter", "slow_cold", "", 0, "signoff/slate.toml")
    command, rows = sweep_tables.filter_rows(tmp_path / "filter.slow_cold.txt", tmp_path / "run.filter.slow_cold",
                                             sweep_tables.TABLES["filter_poles.csv"][1])
    assert command == "signoff sim signoff/slate.toml filter --corner slow_cold --samples 0"
    assert len(rows) == 16
    assert all(row["status"].startswith("failed: no f_f_ghz_code") for row in rows)
