#!/usr/bin/env python3
"""Long records on the filter model

Usage: records.py RUN_FOLDER
RUN_FOLDER is a model bench run (it holds parameters.json and model.log).
"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from measure import f0_q, thd_pct  # noqa: E402

FUNCTIONS = {0: "LP", 1: "HP", 2: "BP", 3: "BR", 4: "AP"}
AMPLITUDES_UA = (0.5, 1.0, 2.0, 4.0, 8.0)
TEMPS = tuple(range(-20, 90, 5))
THD_PERIODS = 10
SETTLE_PERIODS = 40
STEPS_PER_PERIOD = 200


def say(message):
    print(f"records: {message}", file=sys.stderr, flush=True)


def tone(parameters, folder, amplitude, frequency):
    """Return the THD in percent of the BP output for one input tone"""
    period = 1 / frequency
    stop = (SETTLE_PERIODS + THD_PERIODS) * period
    name = f"tone_{amplitude:g}"
    lines = [f"motbiq model {name}", bench.model_line("m_bp", parameters, fsel=2, qsel=2, trim=24),
             f"Iin 0 in dc 0 sin(0 {amplitude:g}u {frequency:.6g})", "N1 in out m_bp", "Vout out 0 0",
             ".control", "set num_threads=1", f"pre_osdi {bench.OSDI}",
             f"tran {period / STEPS_PER_PERIOD:.4g} {stop:.6g} {(SETTLE_PERIODS - 1) * period:.6g}"
             f" {period / STEPS_PER_PERIOD:.4g}",
             f"wrdata {name}.txt i(vout)", ".endc", ".end", ""]
    bench.run_ngspice("\n".join(lines), folder, name)
    record = np.loadtxt(folder / f"{name}.txt")
    return thd_pct(record[:, 0], record[:, 1], frequency, THD_PERIODS)


def plot(path, title, xlabel, ylabel, series, logx=False, run=""):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for label, x, y in series:
        axes.plot(x, y, label=label)
    if logx:
        axes.set_xscale("log")
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    if len(series) > 1:
        axes.legend(fontsize=8)
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: records.py RUN_FOLDER")
    run = Path(sys.argv[1]).resolve()
    parameters = json.loads((run / "parameters.json").read_text())
    log = (run / "command.log").read_text() if (run / "command.log").is_file() else ""
    code = int(re.search(r"^trim_code = (\d+)$", log, re.M).group(1)) if "trim_code" in log else None
    if code is None:
        sys.exit(f"records: error: no trim_code in {run / 'command.log'}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    label = f"model at typical, make model-records on commit {commit}{' with changes' if dirty else ''}"
    folder = ROOT / "build/model/records"
    folder.mkdir(parents=True, exist_ok=True)
    doc = ROOT / "doc"
    lines = ["Model records", "=============", "",
             f"These records come from the filter model with its parameters taken at the typical corner"
             f" ({label}). The block runs behind the parameters are those of"
             f" `signoff sim signoff/motbiq.toml model --corner typical`. Every figure here is a model"
             f" figure, not a transistor one.", ""]

    # Five functions at Q setting 2
    responses = bench.model_sweep(parameters, folder, "functions", 27,
                      [(FUNCTIONS[f], {"fsel": f, "qsel": 2, "trim": 24}) for f in FUNCTIONS])
    plot(doc / "model_functions.png", "Five functions, Q setting 2, trim code 24 (model)", "Frequency (Hz)",
         "|iout/iin| (dB)", [(name, f, 20 * np.log10(np.abs(h))) for name, (f, h) in responses.items()],
         logx=True, run=label)

    # Q and f0 at every Q setting
    settings = bench.model_sweep(parameters, folder, "qsettings", 27,
                     [(f"q{q}", {"fsel": 2, "qsel": q, "trim": 24}) for q in range(1, 8)])
    lines += ["Q settings", "----------", "", "BP at trim code 24 and 27 C.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Q setting", "     - f0 (MHz)",
              "     - Q"]
    for q in range(1, 8):
        frequency, response = settings[f"q{q}"]
        f0, quality, _ = f0_q(frequency, response)
        lines += [f"   * - {q}", f"     - {f0 / 1e6:.3f}", f"     - {quality:.3f}"]
    lines.append("")
    plot(doc / "model_q.png", "BP at each Q setting, trim code 24 (model)", "Frequency (Hz)",
         "|iout/iin| (dB)", [(f"Q {q[1:]}", f, 20 * np.log10(np.abs(h))) for q, (f, h) in settings.items()],
         logx=True, run=label)

    # f0 against trim code
    codes = bench.model_sweep(parameters, folder, "trim", 27,
                  [(f"t{c}", {"fsel": 2, "qsel": 2, "trim": c}) for c in range(64)])
    f0_codes = [f0_q(*codes[f"t{c}"])[0] for c in range(64)]
    lines += ["Trim law", "--------", "",
              f"f0 at 27 C is {f0_codes[0] / 1e6:.3f}, {f0_codes[24] / 1e6:.3f} and {f0_codes[63] / 1e6:.3f} MHz"
              f" at codes 0, 24 and 63, which is {f0_codes[0] / f0_codes[24]:.4f} and"
              f" {f0_codes[63] / f0_codes[24]:.4f} of code 24 against 0.7818 and 1.3545 for (86 + t)/110."
              f" The model takes the trim multiplier as exact, so it does not show the compression that"
              f" the trim bench measures on the transistors. Code {code} is nearest 10.7 MHz.", ""]
    plot(doc / "model_trim.png", "f0 against trim code at 27 C (model)", "Trim code", "f0 (MHz)",
         [("model", list(range(64)), np.array(f0_codes) / 1e6)], run=label)

    # f0 against temperature, trimmed at 27 C, with the PTAT law and with a constant bias
    ptat, constant = [], []
    for temp in TEMPS:
        found = bench.model_sweep(parameters, folder, f"temp_{temp}", temp,
                      [("ptat", {"fsel": 2, "qsel": 2, "trim": code, "bias": 0}),
                       ("const", {"fsel": 2, "qsel": 2, "trim": code, "bias": 1})])
        ptat.append(f0_q(*found["ptat"])[0])
        constant.append(f0_q(*found["const"])[0])
    centre = TEMPS.index(25)
    lines += ["Temperature", "-----------", "",
              f"Trimmed to code {code} at 27 C. From -20 to 85 C f0 moves from {ptat[0] / 1e6:.3f} to"
              f" {ptat[-1] / 1e6:.3f} MHz with the PTAT bias and from {constant[0] / 1e6:.3f} to"
              f" {constant[-1] / 1e6:.3f} MHz with a constant bias current. The bias law and the"
              f" conveyors' Rx factor follow temperature in the model (see Filter model in the design"
              f" notes).", ""]
    plot(doc / "model_temperature.png", f"f0 against temperature, trim code {code} (model)",
         "Temperature (C)", "f0 change against 25 C (%)",
         [("PTAT bias", TEMPS, 100 * (np.array(ptat) / ptat[centre] - 1)),
          ("constant bias", TEMPS, 100 * (np.array(constant) / constant[centre] - 1))], run=label)

    # THD against input amplitude at f0
    f0_bp = f0_q(*settings["q2"])[0]
    distortion = []
    for amplitude in AMPLITUDES_UA:
        distortion.append(tone(parameters, folder, amplitude, f0_bp))
        say(f"THD {distortion[-1]:.4f} % at {amplitude} uA")
    lines += ["Distortion", "----------", "",
              f"BP at Q setting 2 with a tone at the model's f0 ({f0_bp / 1e6:.3f} MHz), over the last"
              f" {THD_PERIODS} of {SETTLE_PERIODS + THD_PERIODS} periods. The model's class-AB x ports"
              " follow 2 IB sinh(v/VT) and are matched, so they give odd harmonics only. The"
              " transistors' second harmonic from CCCII3's x port (see the design notes) is not in the"
              " model.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Input (uA peak)",
              "     - THD (%)"]
    for amplitude, value in zip(AMPLITUDES_UA, distortion):
        lines += [f"   * - {amplitude:g}", f"     - {value:.4f}"]
    lines.append("")
    plot(doc / "model_thd.png", "BP THD against input amplitude, Q setting 2 (model)", "Input (uA peak)",
         "THD (%)", [("model", AMPLITUDES_UA, distortion)], logx=True, run=label)

    lines += ["Plots", "-----", ""] + [f".. image:: {name}" for name in
                                       ("model_functions.png", "model_q.png", "model_trim.png",
                                        "model_temperature.png", "model_thd.png")] + [""]
    (doc / "model_records.rst").write_text("\n".join(lines))
    say(f"wrote {doc / 'model_records.rst'}")


if __name__ == "__main__":
    main()
