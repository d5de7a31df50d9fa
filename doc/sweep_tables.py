#!/usr/bin/env python3
"""Collect the runs of make sweeps into the datasheet's CSV files in doc/, and the band's lock into an RST table."""
import csv
import io
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = range(16)
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]

TABLES = {
    "output_power.csv": ("power", ["corner", "level_dbm", "status", "swing_mv", "swing_fundamental_mv",
                                   "out_mean_mv", "reason"]),
    "output_period.csv": ("period", ["corner", "time_ps", "out_p_mv", "out_n_mv", "out_diff_mv", "status"]),
    "filter_poles.csv": ("filter", ["corner", "code", "f_f_ghz", "status"]),
    "min_input.csv": ("model_curve", ["corner", "f_in_ghz", "view", "min_input_dbm", "status"]),
    "band_lock.csv": ("band", ["corner", "f_in_ghz", "code", "status", "ratio", "vce_max_v", "vce_device",
                               "vbc_max_v", "vbc_device", "reason"]),
}

# the tables the datasheet includes as they are, and their columns' headings
LISTED = {
    "band_lock.csv": ("0 dBm lock and junction stress over the band",
                      ["Corner", "f_in (GHz)", "Code", "Status", "Ratio", "V_CE max (V)", "Device", "V_BC max (V)",
                       "Device", "Reason"]),
}

# the transistors' points of the minimum-input curve, from a whole run of signoff/slate.toml
WHOLE_RUN = Path("build/signoff/slate/spec")
TRANSISTOR_POINTS = [("model_%dg" % f, "tt", f) for f in (25, 28, 31)] + \
    [("sensitivity_28g", corner, 28) for corner in CORNERS]


class SweepError(RuntimeError):
    pass


def read_log(path):
    """The command a run's log starts with, its exit status at the end, and the text between."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("command: "):
        raise SweepError("%s: no command line at the top" % path)
    command = lines[0][len("command: "):]
    exit_status = None
    if lines[-1].startswith("exit: ") and re.fullmatch(r"-?\d+", lines[-1][len("exit: "):]):
        exit_status = int(lines[-1][len("exit: "):])
    corner = re.search(r"--corner (\S+)", command)
    if not corner:
        raise SweepError("%s: the command names no corner" % path)
    return command, corner.group(1), exit_status, "\n".join(lines[1:])


def failure(fields, corner, text):
    row = dict.fromkeys(fields, "")
    row["corner"] = corner
    row["status"] = "failed"
    row["reason" if "reason" in fields else "status"] = text if "reason" in fields else "failed: " + text
    return row


def bench_rows(log, run, fields):
    """The rows a sweep bench wrote into its run folder, or one failure row."""
    command, corner, exit_status, _ = read_log(log)
    found = sorted(Path(run).glob("spec/*/%s/*.csv" % corner))
    rows = []
    for path in found:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != fields:
                raise SweepError("%s: columns %s, expected %s" % (path, reader.fieldnames, fields))
            rows += list(reader)
    if exit_status != 0:
        text = "signoff sim exit %s (%s)" % ("missing" if exit_status is None else exit_status, log)
        if not any(row["status"] == "failed" for row in rows):
            rows.append(failure(fields, corner, text))
    elif not rows:
        rows.append(failure(fields, corner, "no CSV in %s" % run))
    return command, rows


def filter_rows(log, run, fields):
    """f_F at each code as the filter bench printed it in its run folder, or failure rows.

    signoff's own output rounds the figures, so they are read from the bench's
    command.log.
    """
    command, corner, exit_status, _ = read_log(log)
    printed = Path(run) / "spec" / "filter" / corner / "command.log"
    try:
        text = printed.read_text()
    except OSError:
        text = ""
    poles = dict(re.findall(r"^f_f_ghz_code(\d+) = (%s)\s*$" % NUMBER, text, re.M))
    rows = []
    for code in CODES:
        if str(code) in poles:
            rows.append({"corner": corner, "code": str(code), "f_f_ghz": poles[str(code)], "status": ""})
        else:
            rows.append(dict(failure(fields, corner, "no f_f_ghz_code%d in %s" % (code, printed)), code=str(code)))
    if exit_status != 0:
        rows.append(failure(fields, corner, "signoff sim exit %s (%s)"
                            % ("missing" if exit_status is None else exit_status, log)))
    return command, rows


def transistor_rows(folder, fields):
    """The transistors' minimum input from the model and sensitivity benches of a whole run, or failure rows.

    A point that is only a bound (a search whose bracket end locked, or never
    locked) keeps the bench's own words as its status.
    """
    rows = []
    for bench, corner, f_in in TRANSISTOR_POINTS:
        log = Path(folder) / bench / corner / "command.log"
        row = {"corner": corner, "f_in_ghz": str(f_in), "view": "extracted core", "min_input_dbm": "", "status": ""}
        try:
            text = log.read_text()
        except OSError:
            rows.append(dict(row, status="failed: no %s (run make ci first)" % log))
            continue
        name = "transistors_dbm" if bench.startswith("model") else "min_input_dbm"
        figure = re.findall(r"^%s = (%s)\s*$" % (name, NUMBER), text, re.M)
        if not figure:
            rows.append(dict(row, status="failed: no %s in %s" % (name, log)))
            continue
        bound = re.search(r"^(bound: .*|no lock at .* the top of the range.*|floor reached: .*)$", text, re.M)
        rows.append(dict(row, min_input_dbm=figure[-1], status=bound.group(1) if bound else ""))
    return rows


def write_table(path, commands, fields, rows):
    text = io.StringIO()
    text.write("# Written by doc/sweep_tables.py (make sweeps) from the output of these commands:\n")
    for command in commands:
        text.write("# %s\n" % command)
    writer = csv.DictWriter(text, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(path).write_text(text.getvalue())


def write_listed(path, commands, title, headings, fields, rows):
    """rows as an RST list-table for the datasheet to include, every cell as read."""
    lines = [".. Written by doc/sweep_tables.py (make sweeps) from the output of these commands; regenerate it "
             "rather than edit it."]
    lines += ["   %s" % command for command in commands]
    lines += ["", ".. list-table:: %s" % title, "   :header-rows: 1", ""]
    for cells in [headings] + [[row[field] for field in fields] for row in rows]:
        for column, cell in enumerate(cells):
            lines.append(("   * -" if column == 0 else "     -") + (" " + cell if cell else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def corner_order(log):
    corner = log.stem.split(".", 1)[-1]
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), log.name)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: sweep_tables.py RUNS_FOLDER DOC_FOLDER [WHOLE_RUN_SPEC_FOLDER]", file=sys.stderr)
        return 2
    runs, doc = Path(argv[0]), Path(argv[1])
    whole = Path(argv[2]) if len(argv) == 3 else WHOLE_RUN
    logs = sorted(runs.glob("*.txt"), key=corner_order)
    if not logs:
        print("error: no run logs in %s" % runs, file=sys.stderr)
        return 1

    failed = 0
    for name, (bench, fields) in TABLES.items():
        commands, rows = [], []
        for log in logs:
            if not log.name.startswith(bench + "."):
                continue
            run = runs / ("run." + log.stem)
            if bench == "filter":
                command, found = filter_rows(log, run, fields)
            else:
                command, found = bench_rows(log, run, fields)
            commands.append(command)
            rows += found
        if bench == "model_curve" and commands:
            commands.append("signoff run signoff/slate.toml (make ci): the transistors' points, read from %s" % whole)
            rows += transistor_rows(whole, fields)
        if not commands:
            print("error: no %s runs in %s" % (bench, runs), file=sys.stderr)
            failed += 1
            continue
        failures = [row for row in rows if row["status"].startswith("failed")]
        for row in failures:
            print("%s: %s, %s" % (name, row["corner"], row.get("reason") or row["status"]), file=sys.stderr)
        failed += len(failures)
        write_table(doc / name, commands, fields, rows)
        print("%s: %d rows from %d runs" % (doc / name, len(rows), len(commands)))
        if name in LISTED:
            listed = doc / (Path(name).stem + ".rst")
            write_listed(listed, commands, *LISTED[name], fields, rows)
            print("%s: %d rows" % (listed, len(rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
