#!/usr/bin/env python3
"""Untrimmed f0 under mismatch

Runs the f0 bench over 20 mismatch samples at each corner through signoff sim,
reads f0 from each sample's own log, and writes doc/mismatch.rst with the trim
code that each sample needs by the trim law f0 ~ (86 + t), failures included.
"""

import re
import statistics
import subprocess
import sys
from datetime import date
from pathlib import Path

CORNERS = ["typical", "slow", "fast"]
SAMPLES = 20
TARGET_MHZ = 10.7
CODE_NOMINAL = 24
OUT = Path("build/mismatch")
RECORD = Path("doc/mismatch.rst")
KEPT_HEADING = "Contributions to the f0 spread"


def say(message):
    print(f"mismatch: {message}", file=sys.stderr, flush=True)


def run(corner):
    folder = OUT / corner
    say(f"running f0 at {corner} with {SAMPLES} samples")
    result = subprocess.run(["signoff", "sim", "signoff/motbiq.toml", "f0", "--corner", corner,
                             "--samples", str(SAMPLES), "--out", str(folder)],
                            capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    values = {}
    for sample in range(1, SAMPLES + 1):
        log = folder / "spec" / "f0" / f"{corner}_sample_{sample}" / "command.log"
        found = re.search(r"^f0_mhz = (\S+)$", log.read_text(), re.M) if log.exists() else None
        values[sample] = float(found.group(1)) if found else None
    return values


def needed_code(f0_mhz):
    return round((86 + CODE_NOMINAL) * TARGET_MHZ / f0_mhz - 86)


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples measured", "     - f0 least (MHz)",
             "     - f0 greatest (MHz)", "     - Sigma (%)", "     - Codes needed",
             "     - Out of the trim range"]
    for corner, values in results.items():
        good = [value for value in values.values() if value is not None]
        codes = [needed_code(value) for value in good]
        outside = [sample for sample, value in values.items()
                   if value is not None and not 0 <= needed_code(value) <= 63]
        failed = [sample for sample, value in values.items() if value is None]
        sigma = 100 * statistics.stdev(good) / statistics.mean(good) if len(good) > 1 else float("nan")
        lines += [f"   * - {corner}", f"     - {len(good)} of {SAMPLES}"
                  + (f" (samples {', '.join(map(str, failed))} failed)" if failed else ""),
                  f"     - {min(good):.3f}" if good else "     - none",
                  f"     - {max(good):.3f}" if good else "     - none",
                  f"     - {sigma:.2f}",
                  f"     - {min(codes)} to {max(codes)}" if codes else "     - none",
                  "     - " + (", ".join(f"sample {s}" for s in outside) if outside else "none")]
    return lines


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    results = {corner: run(corner) for corner in CORNERS}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    lines = [
        "Untrimmed f0 under mismatch", "===========================", "",
        "This record is written by tb/mismatch.py (`make mismatch`), which keeps the sections"
        f" from \"{KEPT_HEADING}\" on. It runs the f0 bench,"
        f" BP at Q setting 2 and trim code 24, over {SAMPLES} mismatch samples at each corner,"
        " and gives the trim code that each sample needs by the trim law f0 ~ (86 + t). The"
        " law is an estimate: the trim bench searches the code by simulation.", "",
        f"Run of {date.today().isoformat()} on commit {commit} (with any uncommitted changes of"
        " the working tree).", ""] + table(results) + [""]
    for corner, values in results.items():
        lines.append(f"{corner}: " + ", ".join(
            f"{sample}: {value:.3f}" if value is not None else f"{sample}: failed"
            for sample, value in values.items()))
        lines.append("")
    # Keep the hand-written sections that follow the record
    kept = ""
    if RECORD.exists():
        previous = RECORD.read_text()
        heading = previous.find(f"\n{KEPT_HEADING}\n")
        if heading >= 0:
            kept = previous[heading:]
    RECORD.write_text("\n".join(lines) + kept)
    say(f"wrote {RECORD}")
    if any(value is None for values in results.values() for value in values.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
