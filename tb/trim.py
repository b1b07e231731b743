#!/usr/bin/env python3
"""Trim bench

Finds the trim code that puts f0 on 10.7 MHz at 27 C, then measures the f0
error with that code at the run's own temperature.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import Bench, fail  # noqa: E402

TARGET_MHZ = 10.7
TRIM_TEMP = 27


def bits(code):
    return {f"tr{k}": (code >> k) & 1 for k in range(6)}


def f0_at(bench, code, name):
    circuit = bench.with_params(**bits(code))
    nodesets = bench.power_up(circuit, name=f"ramp_{name}")
    bench.analyse(circuit, nodesets, name=name)
    text = bench.measure(["python3", "-m", "measure", "bp", "trim_ac.txt"])
    match = re.search(r"^f0_mhz = (\S+)$", text, re.M)
    if not match:
        fail("no f0 in the measurement")
    value = float(match.group(1))
    print(f"trim: code {code} gives f0 {value:.4f} MHz", file=sys.stderr, flush=True)
    return value


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Search at 27 C: one run at code 24, then the two nearest codes by the trim law
    header_27 = re.sub(r"^\.temp\s+\S+", f".temp {TRIM_TEMP}", header, flags=re.M)
    bench = Bench("tb/trim.sp", header=header_27)
    f0_24 = f0_at(bench, 24, "trim_24")
    ideal = 110 * TARGET_MHZ / f0_24 * (86 + 24) / 110 - 86
    candidates = sorted({min(63, max(0, int(ideal) + step)) for step in (0, 1)} - {24})
    results = {code: f0_at(bench, code, f"trim_{code}") for code in candidates}
    results[24] = f0_24
    code = min(results, key=lambda c: abs(results[c] - TARGET_MHZ))
    print(f"trim: code {code} chosen at {TRIM_TEMP} C", file=sys.stderr, flush=True)

    # Measure at the run's temperature
    if temp == TRIM_TEMP:
        f0 = results[code]
    else:
        f0 = f0_at(Bench("tb/trim.sp", header=header), code, "trim_run")
    print(f"trim_code = {code}")
    print(f"f0_trimmed_mhz = {f0:.6g}")
    print(f"f0_error_pct = {100 * abs(f0 - TARGET_MHZ) / TARGET_MHZ:.6g}")


if __name__ == "__main__":
    main()
