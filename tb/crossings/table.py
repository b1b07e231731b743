#!/usr/bin/env python3
"""Crossings results table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.limits import bound_text, read_rows  # noqa: E402

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def say(message):
    print(f"table: {message}", file=sys.stderr, flush=True)


def read_run(folder):
    log = folder / "sim.log"
    if not log.is_file():
        raise SystemExit(f"table: error: {log} is missing")
    figures, messages = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURES.match(line)
        if match and not line.startswith("row "):
            bench, corner, rest = match.groups()
            pairs = [PAIR.match(part) for part in rest.split(", ")]
            if all(pairs):
                figures.update({(bench, p.group(1)): (corner, p.group(2)) for p in pairs})
            else:
                messages.append((bench, corner, rest))
            continue
    seconds = folder / "sim.seconds"
    time = seconds.read_text().strip() if seconds.is_file() else ""
    return figures, messages, time


def row_limits(config):
    # Map each figure to its first gating row
    limits = {}
    for spec in read_rows(config):
        if not spec.get("stretch") and spec["figure"] not in limits:
            limits[spec["figure"]] = spec
    return limits


def limit_text(spec):
    text = f"{spec['name']}: {bound_text(spec)} {spec.get('unit', '')}".rstrip()
    if "reason" in spec:
        text += f" (bound at {' and '.join(spec['corners'])} only)"
    return text


def misses(spec, text):
    try:
        number = float(text)
    except ValueError:
        raise SystemExit(f"table: error: {spec['figure']} printed {text!r}, not a number")
    return number < spec.get("min", -float("inf")) or number > spec.get("max", float("inf"))


def cell(text):
    return text.replace("\n", " ") if text else ""


def main():
    parser = argparse.ArgumentParser(description="tabulate crossing runs")
    parser.add_argument("--config", type=Path, default=Path("tb/crossings/crossings.toml"))
    parser.add_argument("--corners", type=Path, default=Path("tb/crossings/corners.toml"))
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"))
    parser.add_argument("--prefix", default="crossings")
    parser.add_argument("--rows-only", action="store_true",
                        help="leave out the figures that no row holds")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args()

    corners = [c["name"] for c in tomllib.loads(arguments.corners.read_text())["corner"]]
    limits = row_limits(arguments.config)

    # Read every run, one folder for each bench and corner
    results = {}
    for bench in arguments.benches:
        for corner in corners:
            folder = arguments.runs / f"{arguments.prefix}-{bench}-{corner}"
            results[bench, corner] = read_run(folder)
            say(f"read {folder}")

    # Print the figures against their limits
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Row and limit"]
    lines += [f"     - {corner}" for corner in corners]
    stopped, times = [], []
    for bench in arguments.benches:
        names = []
        for corner in corners:
            figures, messages, _ = results[bench, corner]
            names += [name for (b, name) in figures if b == bench and name not in names]
            stopped += [(bench, corner, message) for _, _, message in messages]
        for name in names:
            spec = limits.get(f"{bench}.{name}")
            if arguments.rows_only and not spec:
                continue
            limit = limit_text(spec) if spec else "reported"
            values = []
            for corner in corners:
                figures = results[bench, corner][0]
                found = figures.get((bench, name))
                text = found[1] if found else "no value"
                # A row that the specification binds to fewer corners is outside, not missed
                if found and spec and misses(spec, found[1]):
                    text += " (outside)" if "reason" in spec else " (miss)"
                values.append(text)
            lines += [f"   * - {bench}.{name}", f"     - {cell(limit)}"]
            lines += [f"     - {value}" for value in values]
        times.append((bench, [results[bench, corner][2] for corner in corners]))
        for corner in corners:
            if not any(b == bench for b, _ in results[bench, corner][0]) and not any(
                    s[0] == bench and s[1] == corner for s in stopped):
                stopped.append((bench, corner, "no figure printed"))
    print("\n".join(lines))

    # Print the run times
    print("\n.. list-table::\n   :header-rows: 1\n\n   * - Bench")
    print("\n".join(f"     - {corner}" for corner in corners))
    for bench, seconds in times:
        print(f"   * - {bench}")
        print("\n".join(f"     - {value or 'not recorded'} s" for value in seconds))

    # List the benches that stopped
    print()
    for bench, corner, message in stopped:
        print(f"* {bench} at {corner}: {message}")


if __name__ == "__main__":
    main()
