#!/usr/bin/env python3
"""Print the README's results table from the values of a whole signoff run."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
VIEWS = {"configured": "extracted core", "schematic": "schematic"}


def limits():
    """Each row's limit, as the configurations give it."""
    found = {}
    for path in Path("signoff").glob("*.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bounds = []
            if "min" in spec:
                bounds.append("%g or more" % spec["min"])
            if "max" in spec:
                bounds.append("%g or less" % spec["max"])
            found[spec["name"]] = " and ".join(bounds) + (" %s" % spec["unit"] if "unit" in spec else "")
    return found


def main(argv):
    paths = [Path(arg) for arg in argv] or [Path("build/signoff/slate/spec/values.csv"),
                                           Path("build/signoff/slate_core/spec/values.csv")]
    table = {}
    for path in paths:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split()[0]
                key = entry["row"]
                if corner not in CORNERS:
                    continue
                value = "%s %s" % (entry["value"], entry["unit"]) if entry["unit"] else entry["value"]
                if "vdd=" in entry["where"]:
                    value += " (%s)" % entry["where"].split(" ", 1)[1]
                view = VIEWS.get(entry["netlist"], entry["netlist"])
                table.setdefault((path.parent.parent.name, key), {}).setdefault(corner, []).append((value, view))

    bounds = limits()
    print("| Configuration | Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for (config, row), cells in table.items():
        shown = []
        for corner in CORNERS:
            found = cells.get(corner, [])
            if not found:
                shown.append("")
            elif len(found) == 1:
                shown.append("%s, %s" % found[0])
            else:
                numbers = sorted(float(value.split()[0]) for value, _ in found)
                unit = found[0][0].split()[1] if len(found[0][0].split()) > 1 else ""
                shown.append("%g to %g %s, %d samples, %s" % (numbers[0], numbers[-1], unit, len(found), found[0][1]))
        print("| %s | %s | %s | %s |" % (config, row, bounds.get(row, ""), " | ".join(shown)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
