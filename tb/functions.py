#!/usr/bin/env python3
"""LP, HP and AP responses bench

Measures f0 on the BP response, then the LP, HP and AP responses at Q 2, each
held to the ideal response of the measured f0. BP is powered up from zero; each
other function steps its select pins from BP's settled state and settles in a
short transient, because an operating point solved straight from BP's nodesets
failed.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import Bench, fail  # noqa: E402

FUNCTIONS = {"bp": (0, 1, 0), "lp": (0, 0, 0), "hp": (0, 0, 1), "ap": (1, 0, 0)}
Q = 2.0


def pins(function):
    return dict(zip(("fs2", "fs1", "fs0"), FUNCTIONS[function]))


def response(bench, function, start=None):
    """Analyse one function, powered up from zero or stepped from `start`, the
    circuit and nodesets of BP's settled state; return its file and state"""
    circuit = bench.with_params(**pins(function))
    if start is None:
        nodesets = bench.power_up(circuit, name=f"ramp_{function}")
    else:
        nodesets = bench.step_to(*start, pins(function), name=f"step_{function}")
    bench.analyse(circuit, nodesets, name=function)
    path = bench.folder / f"{function}_ac.txt"
    (bench.folder / "functions_ac.txt").rename(path)
    return path.name, (circuit, nodesets)


def figures(bench, command):
    text = bench.measure(["python3", "-m", "measure", *command])
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def main():
    bench = Bench("tb/functions.sp")
    bp_file, bp = response(bench, "bp")
    f0 = figures(bench, ["bp", bp_file])["f0_mhz"] * 1e6
    print(f"functions: f0 {f0 / 1e6:.4f} MHz from the BP response", file=sys.stderr, flush=True)

    # Ideal HP at Q 2 with w = 2: s^2 / (s^2 + s w0/Q + w0^2)
    ratio = 3.0
    hp_ideal_db = 20 * math.log10(ratio ** 2 / math.hypot(ratio ** 2 - 1, ratio / Q))

    lp = figures(bench, ["gain", response(bench, "lp", bp)[0], "--at", f"{f0 / 10:.6g}",
                         "--name", "lp_gain_db"])
    hp_file, _ = response(bench, "hp", bp)
    hp = figures(bench, ["gain", hp_file, "--at", f"{ratio * f0:.6g}", "--name", "hp_gain_db"])
    hp_low = figures(bench, ["gain", hp_file, "--at", f"{f0 / 10:.6g}", "--name", "hp_low_db"])
    ap = figures(bench, ["deviation", response(bench, "ap", bp)[0], "--from", f"{f0 / 3:.6g}",
                         "--to", f"{3 * f0:.6g}", "--name", "ap_deviation_db"])

    print(f"f0_mhz = {f0 / 1e6:.6g}")
    print(f"lp_gain_db = {lp['lp_gain_db']:.4g}")
    print(f"hp_gain_db = {hp['hp_gain_db']:.4g}")
    print(f"hp_error_db = {hp['hp_gain_db'] - hp_ideal_db:.4g}")
    print(f"hp_rejection_db = {hp['hp_gain_db'] - hp_low['hp_low_db']:.4g}")
    print(f"ap_deviation_db = {ap['ap_deviation_db']:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        fail("usage: functions.py")
    main()
