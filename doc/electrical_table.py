#!/usr/bin/env python3
"""Write the datasheet's electrical table from the values and verdicts of a whole signoff run."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import CORNERS, VIEWS  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

RUNS = [Path("build/signoff/slate"), Path("build/signoff/slate_core")]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    pass


# figures that are estimates, not simulated as such (ngspice has no periodic noise analysis)
ESTIMATES = {"additive_noise"}


def configuration(path, seen=()):
    """Specs and benches of a configuration and everything it includes, by name."""
    path = Path(path)
    if path in seen:
        raise TableError("%s includes itself" % path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError("%s: %s" % (path, error)) from None
    specs, benches = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_specs, more_benches = configuration(include, seen + (path,))
        specs.update(more_specs)
        benches.update(more_benches)
    specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return specs, benches


def read_values(path):
    """Each row's values as {row: [(corner, condition, value, unit, view)]}, in file order."""
    found = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError("%s: cannot read (%s)" % (path, error.strerror)) from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError("%s: columns %s, expected row, where, value, unit, netlist" % (path, reader.fieldnames))
        for line, entry in enumerate(reader, 2):
            where = entry["where"].split(" ", 1)
            if where[0] not in CORNERS:
                continue
            # only a supply held apart is a condition; a sample's tag is not
            condition = where[1] if len(where) > 1 and "vdd=" in where[1] else ""
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError("%s line %d: value %r is not a number" % (path, line, entry["value"])) from None
            view = VIEWS.get(entry["netlist"], entry["netlist"])
            found.setdefault(entry["row"], []).append(
                (where[0], condition, value, entry["value"], entry["unit"], view))
    if not found:
        raise TableError("%s: no value at %s" % (path, ", ".join(CORNERS)))
    return found


def read_verdicts(path, specs):
    """signoff's own verdict on each row, {row: (status, worst corner)}, from its spec/table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError("%s: cannot read (%s)" % (path, error.strerror)) from None
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    if not cells or cells[0] != TABLE_COLUMNS:
        raise TableError("%s: no table with the columns %s" % (path, ", ".join(TABLE_COLUMNS)))
    names = {}
    for name, spec in specs.items():
        for text in {name, spec.get("about"), spec.get("reason")} - {None}:
            names.setdefault(text, []).append(name)
    verdicts = {}
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_COLUMNS):
            raise TableError("%s table line %d: %d columns" % (path, number, len(row)))
        text = dict(zip(TABLE_COLUMNS, row))
        matches = names.get(text["Row"], [])
        if len(matches) != 1:
            raise TableError("%s table line %d: %r names %s rows" % (path, number, text["Row"], len(matches) or "no"))
        verdicts[matches[0]] = (text["Status"], text["Where"])
    return verdicts


def spread(values):
    """Minimum, typical and maximum cells of one row over the corners."""
    corners = {}
    for corner, condition, value, printed, unit, view in values:
        corners.setdefault(corner, []).append((value, printed))
    everything = [(value, printed, corner) for corner, found in corners.items() for value, printed in found]
    low = min(everything)
    high = max(everything)
    samples = max(len(found) for found in corners.values())
    if samples > 1:
        return ("%s (%s)" % (low[1], low[2]), "%d samples a corner" % samples, "%s (%s)" % (high[1], high[2]))
    typical = corners["tt"][0][1] if "tt" in corners else ""
    if len(everything) == 1:
        return ("", typical or "%s (%s)" % (low[1], low[2]), "")
    return ("%s (%s)" % (low[1], low[2]), typical, "%s (%s)" % (high[1], high[2]))


def condition_text(spec):
    at = spec.get("at", {})
    return " (%s)" % ", ".join("%s=%g" % item for item in sorted(at.items())) if at else ""


def bench_figures(run, spec):
    """A row's figures from its bench's own logs, at the corners whose run completed.

    signoff writes no value of a row at any corner when one corner gave none, so
    the figures of the corners that did complete are read from each corner's
    command log. Returns [(corner, value, printed)] and {corner: reason} for the
    corners without a figure.
    """
    bench, name = spec["figure"].split(".")
    suffix = ""
    for key, value in sorted(spec.get("at", {}).items()):
        if isinstance(value, list):
            raise TableError("row %s: a sweep over %s has no single folder a corner" % (spec["name"], key))
        suffix += "_%s_%g" % (key, value)
    found, stopped = [], {}
    for corner in spec.get("corners", CORNERS):
        log = run / "spec" / bench / (corner + suffix) / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise TableError("%s: cannot read (%s)" % (log, error.strerror)) from None
        hits = re.findall(r"^%s = (%s)\s*$" % (re.escape(name), NUMBER), text, re.M)
        if hits:
            found.append((corner, float(hits[-1]), hits[-1]))
            continue
        step = re.search(r"timestep too small; time = (%s)" % NUMBER, text, re.I)
        unlocked = re.search(r"^not locked: (.*?)\s*$", text, re.M)
        if step:
            stopped[corner] = "the run stops on its time step at %.2f ns" % (float(step.group(1)) * 1e9)
        elif unlocked:
            stopped[corner] = "it does not lock (%s)" % unlocked.group(1)
        else:
            stopped[corner] = "the bench printed no figure"
    return found, stopped


def corner_text(spec, found, stopped):
    """Which corners meet the row, which miss it, and which gave no figure."""
    met = [corner for corner, value, _ in found
           if spec.get("min", value) <= value <= spec.get("max", value)]
    missed = [corner for corner, _, _ in found if corner not in met]
    parts = []
    if met:
        parts.append("met at %s" % words(met))
    if missed:
        parts.append("miss at %s" % words(missed))
    for reason in dict.fromkeys(stopped.values()):
        corners = [corner for corner, why in stopped.items() if why == reason]
        parts.append("fails at %s, where %s" % (words(corners), reason))
    return "; ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else "%s and %s" % (", ".join(names[:-1]), names[-1])


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append("%g or more" % spec["min"])
    if "max" in spec:
        bounds.append("%g or less" % spec["max"])
    return " and ".join(bounds)


def verdict_text(status, where):
    if status == "met":
        return "met"
    if status == "missed":
        return "miss (worst at %s)" % where
    return status


def table(runs):
    lines = []
    benches_used = {}
    rows = []
    for run in runs:
        config = Path("signoff") / (run.name + ".toml")
        specs, benches = configuration(config)
        values = read_values(run / "spec" / "values.csv")
        verdicts = read_verdicts(run / "spec" / "table.md", specs)
        for row, found in values.items():
            if row not in specs:
                raise TableError("%s: row %s is not in %s" % (run / "spec" / "values.csv", row, config))
            if row not in verdicts:
                raise TableError("%s: no verdict on row %s" % (run / "spec" / "table.md", row))
            spec = specs[row]
            bench = spec["figure"].split(".")[0]
            if bench not in benches:
                raise TableError("%s: row %s reads bench %s, which %s does not hold" % (config, row, bench, config))
            benches_used[bench, str(config)] = benches[bench].get("command") or benches[bench].get("deck")
            conditions = sorted({condition for _, condition, *_ in found} - {""})
            name = "``%s``" % row + (" (%s)" % ", ".join(conditions) if conditions else "")
            if row in ESTIMATES:
                name += ", an estimate"
            views = ", ".join(sorted({view for *_, view in found}))
            low, typical, high = spread(found)
            rows.append([name, low, typical, high, found[0][4], limit_text(spec), views,
                         "``%s``" % bench, verdict_text(*verdicts[row])])
        for row in verdicts:
            if row not in values:
                spec = specs[row]
                bench = spec["figure"].split(".")[0]
                # signoff leaves out every corner of a row when one corner gave no figure
                found, stopped = bench_figures(run, spec) if verdicts[row][0] == "not measured" else ([], {})
                if found:
                    low, typical, high = spread([(corner, "", value, printed, spec.get("unit", ""), "")
                                                 for corner, value, printed in found])
                    status = corner_text(spec, found, stopped)
                    views = VIEWS["configured"]
                else:
                    low, typical, high = "", "no figure", ""
                    status = verdict_text(*verdicts[row])
                    views = ""
                rows.append(["``%s``" % row + condition_text(spec), low, typical, high, spec.get("unit", ""),
                             limit_text(spec), views, "``%s``" % bench, status])

    lines.append(".. Written by doc/electrical_table.py from %s; regenerate it rather than edit it."
                 % " and ".join(str(run / "spec" / "values.csv") for run in runs))
    lines.append("")
    lines.append(".. list-table:: Electrical characteristics over tt, slow_cold, slow_hot and fast_cold")
    lines.append("   :header-rows: 1")
    lines.append("")
    for row in [["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "View", "Bench", "Status"]] + rows:
        lines.append("   * - %s" % (row[0] or ""))
        lines += ["     - %s" % cell if cell else "     -" for cell in row[1:]]
    lines.append("")
    lines.append("The benches ran in ``signoff run`` on their configurations, with these commands:")
    lines.append("")
    for (bench, config), command in sorted(benches_used.items()):
        lines.append("- ``%s`` in ``%s``: ``%s``" % (bench, config, command))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", type=Path, help="signoff run folders (build/signoff/NAME)")
    parser.add_argument("--out", type=Path, help="write here rather than print")
    args = parser.parse_args(argv)
    try:
        text = table(args.runs or RUNS)
    except TableError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    if args.out:
        args.out.write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
