#!/usr/bin/env python3
"""Draw the datasheet's curves from the CSV files in doc/."""
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 4.2)
DPI = 100
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_cold": "tab:purple"}

# columns, the numbers every row but a failure must hold, and the numbers any row may leave empty
TABLES = {
    "min_input.csv": (["corner", "f_in_ghz", "view", "min_input_dbm", "status"],
                      ["f_in_ghz", "min_input_dbm"], []),
    "output_power.csv": (["corner", "level_dbm", "status", "swing_mv", "swing_fundamental_mv", "out_mean_mv",
                          "reason"], ["level_dbm"], ["swing_mv", "swing_fundamental_mv", "out_mean_mv"]),
    "output_period.csv": (["corner", "time_ps", "out_p_mv", "out_n_mv", "out_diff_mv", "status"],
                          ["time_ps", "out_p_mv", "out_n_mv", "out_diff_mv"], []),
    "filter_poles.csv": (["corner", "code", "f_f_ghz", "status"], ["code", "f_f_ghz"], []),
}
VIEWS = ["model", "extracted core"]
POWER_STATES = ["locked", "no lock", "stopped", "failed"]


class CurveError(ValueError):
    pass


def number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise CurveError("%s line %d: %s is not a number: %r" % (path, line, name, text)) from None
    if not math.isfinite(value):
        raise CurveError("%s line %d: %s is out of range: %r" % (path, line, name, text))
    return value


def read_table(path):
    """Rows of one of the datasheet's CSV files, numbers as floats (None where empty).

    The file must start with its '#' lines (the command that wrote it), then the
    header. A failure row may leave its numbers empty; any other empty number, a
    stray column or an unknown corner is an error.
    """
    path = Path(path)
    fields, required, optional = TABLES[path.name]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError("%s: cannot read (%s)" % (path, error.strerror)) from None
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if comments == 0:
        raise CurveError("%s: no '#' lines naming the command that wrote it" % path)
    if comments == len(lines):
        raise CurveError("%s: no header after the '#' lines" % path)

    reader = csv.reader(lines[comments:])
    header = next(reader)
    if header != fields:
        raise CurveError("%s line %d: columns %s, expected %s" % (path, comments + 1, header, fields))
    rows = []
    for line, values in enumerate(reader, comments + 2):
        if len(values) != len(fields):
            raise CurveError("%s line %d: %d columns, expected %d" % (path, line, len(values), len(fields)))
        row = dict(zip(fields, values))
        if row["corner"] not in CORNERS:
            raise CurveError("%s line %d: unknown corner %r" % (path, line, row["corner"]))
        failed = row["status"].startswith("failed")
        for name in required + optional:
            if row[name] == "" and (failed or name in optional):
                row[name] = None
            else:
                row[name] = number(path, line, name, row[name])
        rows.append(row)
    if not rows:
        raise CurveError("%s: no rows under the header" % path)
    return rows


def power_rows(path):
    rows = read_table(path)
    for row in rows:
        if row["status"] not in POWER_STATES:
            raise CurveError("%s: unknown status %r at %s dBm" % (path, row["status"], row["level_dbm"]))
        if row["status"] == "locked" and row["swing_mv"] is None:
            raise CurveError("%s: a locked row at %s dBm has no swing_mv" % (path, row["level_dbm"]))
    return rows


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def min_input(folder):
    rows = read_table(folder / "min_input.csv")
    for row in rows:
        if row["view"] not in VIEWS:
            raise CurveError("%s: unknown view %r" % (folder / "min_input.csv", row["view"]))
    fig, axes = figure()
    for corner in CORNERS:
        colour = COLOURS[corner]
        model = sorted((row for row in rows if row["corner"] == corner and row["view"] == "model"
                        and row["min_input_dbm"] is not None), key=lambda row: row["f_in_ghz"])
        if model:
            axes.plot([row["f_in_ghz"] for row in model], [row["min_input_dbm"] for row in model],
                      color=colour, label="%s, model" % corner)
        for row in rows:
            if row["corner"] != corner or row["min_input_dbm"] is None:
                continue
            bound = row["status"] != ""
            if row["view"] == "model" and not bound:
                continue
            axes.plot(row["f_in_ghz"], row["min_input_dbm"], "o" if row["view"] == "extracted core" else "s",
                      color=colour, markerfacecolor="none" if bound else colour, markersize=7)
    axes.plot([], [], "o", color="grey", label="extracted core")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="bound only")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("minimum input (dBm)")
    axes.legend(fontsize=7, ncol=2, loc="best")
    save(fig, folder / "curve_min_input.png")


def output_power(folder):
    rows = power_rows(folder / "output_power.csv")
    fig, axes = figure()
    floor = min([row["swing_fundamental_mv"] for row in rows if row["swing_fundamental_mv"] is not None],
                default=0.0)
    for corner in [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]:
        colour = COLOURS[corner]
        mine = sorted((row for row in rows if row["corner"] == corner and row["level_dbm"] is not None),
                      key=lambda row: row["level_dbm"])
        locked = [row for row in mine if row["status"] == "locked"]
        axes.plot([row["level_dbm"] for row in locked], [row["swing_mv"] for row in locked], "o-", color=colour,
                  label="%s, smallest cycle peak" % corner)
        measured = [row for row in mine if row["swing_fundamental_mv"] is not None]
        axes.plot([row["level_dbm"] for row in measured], [row["swing_fundamental_mv"] for row in measured], "s--",
                  color=colour, markerfacecolor="none", label="%s, 14 GHz fundamental" % corner)
        unlocked = [row for row in measured if row["status"] == "no lock"]
        axes.plot([row["level_dbm"] for row in unlocked], [row["swing_fundamental_mv"] for row in unlocked], "x",
                  color="black", markersize=9)
        lost = [row for row in mine if row["status"] in ("stopped", "failed")]
        axes.plot([row["level_dbm"] for row in lost], [floor] * len(lost), "v", color=colour, markersize=8)
    axes.plot([], [], "x", color="black", label="no lock")
    axes.plot([], [], "v", color="grey", label="run stopped or failed")
    axes.set_xlabel("input level at 28 GHz (dBm)")
    axes.set_ylabel("differential output (mV)")
    axes.legend(fontsize=7)
    save(fig, folder / "curve_output_power.png")


def filter_poles(folder):
    rows = read_table(folder / "filter_poles.csv")
    fig, axes = figure()
    for corner in CORNERS:
        mine = sorted((row for row in rows if row["corner"] == corner and row["f_f_ghz"] is not None),
                      key=lambda row: row["code"])
        if mine:
            axes.plot([row["code"] for row in mine], [row["f_f_ghz"] for row in mine], "o-", color=COLOURS[corner],
                      label=corner, markersize=4)
    axes.set_xlabel("trim code")
    axes.set_ylabel("filter pole f_F (GHz)")
    axes.set_xticks(range(0, 16))
    axes.legend(fontsize=8)
    save(fig, folder / "curve_filter_poles.png")


def output_period(folder):
    rows = [row for row in read_table(folder / "output_period.csv") if row["time_ps"] is not None]
    if not rows:
        raise CurveError("%s: no sample of the period, only failure rows" % (folder / "output_period.csv"))
    time = [row["time_ps"] for row in rows]
    fig, (single, difference) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    single.plot(time, [row["out_p_mv"] / 1e3 for row in rows], color="tab:blue", label="out_p")
    single.plot(time, [row["out_n_mv"] / 1e3 for row in rows], color="tab:orange", label="out_n")
    single.set_ylabel("output (V)")
    single.legend(fontsize=8)
    difference.plot(time, [row["out_diff_mv"] for row in rows], color="black", label="out_p - out_n")
    difference.set_ylabel("out_p - out_n (mV)")
    difference.set_xlabel("time from the period's start (ps)")
    for axes in (single, difference):
        axes.grid(True, alpha=0.3)
    save(fig, folder / "curve_output_period.png")


CURVES = [min_input, output_power, filter_poles, output_period]


def main(argv):
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parent
    errors = []
    for curve in CURVES:
        try:
            curve(folder)
        except CurveError as error:
            errors.append(str(error))
    for error in errors:
        print("error: %s" % error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
