#!/usr/bin/env python3
"""Trim bench

Finds the trim code that puts f0 on 10.7 MHz at 27 C, then measures the f0
error with that code at the run's own temperature.
"""

import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import Bench, fail  # noqa: E402

TARGET_MHZ = 10.7
TRIM_TEMP = 27
SEARCH_RUNS = 4


def bits(code):
    return {f"tr{k}": (code >> k) & 1 for k in range(6)}


def settled(bench, code, name, start=None):
    """The circuit at a trim code and its nodesets, powered up from zero, or with
    the trim pins stepped from `start`, the circuit and nodesets of a settled state
    at another code (about a third of a power-up's cost)"""
    circuit = bench.with_params(**bits(code))
    if start is None:
        return circuit, bench.power_up(circuit, name=f"ramp_{name}")
    return circuit, bench.step_to(*start, bits(code), name=f"step_{name}")


def f0_at(bench, state, code, name):
    """f0 from a settled state (a circuit and its nodesets)"""
    bench.analyse(*state, name=name)
    text = bench.measure(["python3", "-m", "measure", "bp", "trim_ac.txt"])
    match = re.search(r"^f0_mhz = (\S+)$", text, re.M)
    if not match:
        fail("no f0 in the measurement")
    value = float(match.group(1))
    print(f"trim: code {code} gives f0 {value:.4f} MHz", file=sys.stderr, flush=True)
    return value


def search(bench):
    # Each later code steps its pins from code 24's settled state
    start = settled(bench, 24, "trim_24")
    results = {24: f0_at(bench, start, 24, "trim_24")}
    for _ in range(SEARCH_RUNS):
        nearest = min(results, key=lambda c: abs(results[c] - TARGET_MHZ))
        ideal = (86 + nearest) * TARGET_MHZ / results[nearest] - 86
        # Stop once the predicted code has been measured: its neighbours lie a whole step away
        trial = min(63, max(0, round(ideal)))
        if trial in results:
            break
        name = f"trim_{trial}"
        results[trial] = f0_at(bench, settled(bench, trial, name, start), trial, name)
    return results


def shared_search(bench):
    # Share the 27 C search between the runs of one corner at other temperatures.
    # The key is the whole 27 C deck but its comments, and the store lies beside the run folders,
    # which signoff empties at the start of every run, so no result outlives it.
    deck = re.sub(r"^\*.*\n", "", bench.start + bench.before + bench.control, flags=re.M)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    store = bench.folder.resolve().parent / "trim_search"
    store.mkdir(exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = store / f"{key}.json"
        if saved.exists():
            results = {int(code): value for code, value in json.loads(saved.read_text()).items()}
            print(f"trim: 27 C search taken from {saved}", file=sys.stderr, flush=True)
        else:
            results = search(bench)
            saved.write_text(json.dumps(results))
    return results


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temp = float(os.environ["SIGNOFF_TEMP"])

    # A run at another temperature powers up at code 24 first, while the 27 C search
    # runs, so that it waits less for the search and then only steps to the chosen code
    if temp != TRIM_TEMP:
        bench = Bench("tb/trim.sp", header=header)
        start = settled(bench, 24, "trim_run_24")

    # Search at 27 C: predict the code from the nearest run by the trim law f0 ~ 86 + t
    header_27 = re.sub(r"^\.temp\s+\S+", f".temp {TRIM_TEMP}", header, flags=re.M)
    results = shared_search(Bench("tb/trim.sp", header=header_27))
    code = min(results, key=lambda c: abs(results[c] - TARGET_MHZ))
    print(f"trim: code {code} chosen at {TRIM_TEMP} C", file=sys.stderr, flush=True)

    # Measure at the run's temperature
    if temp == TRIM_TEMP:
        f0 = results[code]
    else:
        state = start if code == 24 else settled(bench, code, "trim_run", start)
        f0 = f0_at(bench, state, code, "trim_run")
    print(f"trim_code = {code}")
    print(f"f0_trimmed_mhz = {f0:.6g}")
    print(f"f0_error_pct = {100 * abs(f0 - TARGET_MHZ) / TARGET_MHZ:.6g}")


if __name__ == "__main__":
    main()
