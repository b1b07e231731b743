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
    return {row["name"]: row for row in read_rows(CONFIG)}


def margin(row, values):
    """Return the worst distance to the row's bounds, negative where it is missed"""
    distances = []
    if not values:
        return None
    if "min" in row:
        distances.append(min(values) - row["min"])
    if "max" in row:
        distances.append(row["max"] - max(values))
    return min(distances) if distances else None


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--rst"]
    if len(arguments) != 1:
        raise SystemExit("usage: results_table.py [--rst] RUN_FOLDER")
    rst = "--rst" in sys.argv
    run = Path(arguments[0])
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

    rows = limits()
    records = []
    for row in list(verdicts) + [name for name in table if name not in verdicts]:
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
        spec = rows.get(row, {})
        if spec.get("figure", "").startswith("model."):
            netlist = f"model ({netlist})" if netlist else "model"
        values = [value for corner in CORNERS for value in table[row].get(corner, [])]
        distance = margin(spec, values)
        records.append((row, bound_text(spec) if spec else "", units.get(row, ""), cells,
                        "" if distance is None else f"{distance:.4g}", netlist, verdict))

    if rst:
        heads = ["Row", "Limit", "Unit", "Typical", "Slow", "Fast", "Worst margin", "Netlist", "Verdict"]
        print(".. list-table::\n   :header-rows: 1\n")
        print("\n".join(("   * - " if k == 0 else "     - ") + head for k, head in enumerate(heads)))
        for row, limit, unit, cells, distance, netlist, verdict in records:
            fields = [row, limit, unit] + cells + [distance, netlist, verdict]
            print("\n".join(("   * - " if k == 0 else "     - ") + field for k, field in enumerate(fields)))
        return
    print("| Row | Limit | Unit | Typical | Slow | Fast | Netlist | Verdict |")
    print("|---|---|---|---|---|---|---|---|")
    for row, limit, unit, cells, distance, netlist, verdict in records:
        print(f"| {row} | {limit} | {unit} | " + " | ".join(cells) + f" | {netlist} | {verdict} |")


if __name__ == "__main__":
    main()
