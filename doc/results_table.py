#!/usr/bin/env python3
"""Type out the README's results table from a sign-off run

Usage: results_table.py build/signoff/motbiq
"""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.limits import bound_text, read_rows  # noqa: E402

CORNERS = ("typical", "slow", "fast")
CONFIG = "signoff/motbiq.toml"


def limits():
    return {row["name"]: bound_text(row) for row in read_rows(CONFIG)}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: results_table.py RUN_FOLDER")
    run = Path(sys.argv[1])
    items = json.loads((run / "report.json").read_text())["checks"]["spec"]["items"]
    verdicts = {item["name"]: "listed" if item["status"] != "pass" and item.get("pending")
                else item["status"] for item in items}
    with open(CONFIG, "rb") as handle:
        drawn = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if "layout" in cell]
    table = defaultdict(lambda: defaultdict(list))
    units = {}
    netlists = defaultdict(set)
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            table[record["row"]][corner].append(float(record["value"]))
            units[record["row"]] = record["unit"]
            netlists[record["row"]].add(record["netlist"])

    bounds = limits()
    print("| Row | Limit | Unit | Typical | Slow | Fast | Netlist | Verdict |")
    print("|---|---|---|---|---|---|---|---|")
    rows = list(verdicts) + [row for row in table if row not in verdicts]
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = table[row].get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        status = verdicts.get(row, "stretch")
        verdict = {"pass": "met", "listed": "pending", "fail": "not met", "error": "no value",
                   "stretch": "reported, gates nothing"}.get(status, status)
        # signoff names a run "schematic" while any block is simulated from its schematic
        found = {"mixed" if drawn and name == "schematic" else name for name in netlists[row]}
        netlist = ", ".join(sorted(found))
        print(f"| {row} | {bounds.get(row, '')} | {units.get(row, '')} | " + " | ".join(cells)
              + f" | {netlist} | {verdict} |")


if __name__ == "__main__":
    main()
