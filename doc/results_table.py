#!/usr/bin/env python3
"""Print the README's results table from the values of a whole signoff run."""
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
VIEWS = {"configured": "extracted", "schematic": "schematic"}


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
                if " " in entry["where"]:
                    value += " (%s)" % entry["where"].split(" ", 1)[1]
                view = VIEWS.get(entry["netlist"], entry["netlist"])
                table.setdefault((path.parent.parent.name, key), {}).setdefault(corner, []).append((value, view))

    print("| Configuration | Row | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for (config, row), cells in table.items():
        shown = []
        for corner in CORNERS:
            found = cells.get(corner, [])
            if not found:
                shown.append("")
            elif len(found) == 1:
                shown.append("%s, %s" % found[0])
            else:
                values = [value for value, _ in found]
                shown.append("%s to %s, %d samples, %s" % (values[0], values[-1], len(found), found[0][1]))
        print("| %s | %s | %s |" % (config, row, " | ".join(shown)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
