import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location(
    "sweep_tables", Path(__file__).resolve().parent.parent / "doc" / "sweep_tables.py")
sweep_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep_tables)

FIELDS = ["corner", "f_in_ghz", "view", "min_input_dbm", "status"]


def write_log(folder, bench, corner, text):
    path = folder / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_transistor_rows_read_figures_and_bounds(tmp_path):
    write_log(tmp_path, "model_25g", "tt", "model_dbm = -7.80\ntransistors_dbm = -9.12\nerror_db = 1.32\n")
    write_log(tmp_path, "model_28g", "tt", "bound: the transistors lock at -13.60 dBm, the bracket's bottom\n"
                                           "transistors_dbm = -13.60\n")
    write_log(tmp_path, "sensitivity_28g", "slow_hot", "min_input_dbm = -8.75\nfloor not reached: no lock at -9.00 dBm\n")
    # the model benches at 25, 28 and 31 GHz, then the sensitivity search at each corner
    rows = sweep_tables.transistor_rows(tmp_path, FIELDS)
    model_25, model_28, sensitivity_slow_hot = rows[0], rows[1], rows[5]

    assert (model_25["f_in_ghz"], model_25["min_input_dbm"], model_25["status"]) == ("25", "-9.12", "")
    assert model_28["min_input_dbm"] == "-13.60" and model_28["status"].startswith("bound:")
    assert (sensitivity_slow_hot["corner"], sensitivity_slow_hot["min_input_dbm"]) == ("slow_hot", "-8.75")
    assert sensitivity_slow_hot["status"] == ""
    assert all(row["view"] == "extracted core" for row in rows)


def test_transistor_rows_missing_or_garbled_logs_fail(tmp_path):
    write_log(tmp_path, "model_31g", "tt", "transistors_dbm = about -11\n")
    rows = sweep_tables.transistor_rows(tmp_path, FIELDS)
    assert rows[2]["status"].startswith("failed: no transistors_dbm") and rows[2]["min_input_dbm"] == ""
    assert all(row["status"].startswith("failed: no ") for row in rows)
