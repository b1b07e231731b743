#!/usr/bin/env python3
"""Datasheet plots from transistor runs

Usage: plot_runs.py WAKE_RUN NOISE_RUN
Each argument is a signoff sim run folder of the wake or noise bench.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RELEASE_S = 1e-3


def say(message):
    print(f"plot_runs: {message}", file=sys.stderr, flush=True)


def label(bench):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (f"transistors, signoff sim {bench} --corner typical, commit {commit}"
            + (" with changes" if dirty else ""))


def load(path):
    if not path.is_file():
        sys.exit(f"plot_runs: error: {path} is missing")
    record = np.loadtxt(path, ndmin=2)
    if record.shape[0] < 2 or record.shape[1] < 2:
        sys.exit(f"plot_runs: error: {path} holds no record")
    return record


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_runs.py WAKE_RUN NOISE_RUN")
    wake, noise = Path(sys.argv[1]), Path(sys.argv[2])

    # Wake-up: a conveyor's bias current and the output current after pd falls
    bias, output = load(wake / "wake_bias.txt"), load(wake / "wake_bp.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=90, sharex=True)
    upper.plot((bias[:, 0] - RELEASE_S) * 1e6, bias[:, 1] * 1e6)
    upper.set_ylabel("CCCII1 Q7 Ic (uA)")
    lower.plot((output[:, 0] - RELEASE_S) * 1e6, output[:, 1] * 1e6)
    lower.set_ylabel("iout (uA)")
    lower.set_xlabel("Time after pd falls (us)")
    upper.set_title("Wake-up into BP, Q setting 2, 10.7 MHz tone", fontsize=10)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.text(0.99, 0.01, label("wake"), ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/wake.png")
    plt.close(figure)
    say("wrote doc/wake.png")

    # Output noise current density, 1 V per A at the sense source
    spectrum = load(noise / "noise_spectrum.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.loglog(spectrum[:, 0], spectrum[:, 1] * 1e12)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (pA/rtHz)")
    axes.set_title("Output noise current, BP, Q setting 2", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.99, 0.01, label("noise"), ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise.png")
    plt.close(figure)
    say("wrote doc/noise.png")


if __name__ == "__main__":
    main()
