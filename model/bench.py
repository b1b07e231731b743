#!/usr/bin/env python3
"""Model bench: block parameters, the transistor f0 and the Verilog-A model"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
import acbench  # noqa: E402
from measure import MeasureError, f0_q  # noqa: E402

OSDI = ROOT / "build/model/motbiq.osdi"
K_OVER_Q = 8.617333262e-5
CELSIUS = 273.15
LN_N = math.log(8)
F_LOW = 100e3
F_REF = 10.7e6
TARGET_HZ = 10.7e6
TRIM_CENTRE = 24
BIAS_Q = 2  # the Q setting that bias.sp sets, so IB3 = IB/2 in the block runs
LAW_TEMPS = (-20.0, 27.0, 85.0)
DRIFT_TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BIAS_NAMES = ("i_ptat", "ib1", "ib2", "ib3", "ibx1", "ibx2", "vref")
PROBES = ("vy1", "vx1", "vz1", "vy2", "vx2", "vz2", "vzw1", "vzw2", "vx3", "vz3", "vc1", "vd2")


class ModelError(Exception):
    pass


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def thermal_voltage(celsius):
    return K_OVER_Q * (celsius + CELSIUS)


def read_figures(text, names):
    """Return the named figures of a log as floats; refuse a log that lacks one or garbles it"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)} printed {match.group(2)!r}, not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no line for {', '.join(missing)}")
    return found


def phasors(figures, point):
    """Return each probe's current at one frequency point as a complex number"""
    return {probe: complex(figures[f"{point}_{probe}_re"], figures[f"{point}_{probe}_im"])
            for probe in PROBES}


def lag_of(ratio):
    """Return the phase lag in radians of a response against its low-frequency value"""
    return -math.atan2(ratio.imag, ratio.real)


def law(bias_runs):
    """Fit R(T) = VT ln N / I_PTAT to R0 (1 + tc1 dT + tc2 dT^2) about 27 C

    bias_runs maps temperature to the bias bench's figures.
    """
    temps = sorted(bias_runs)
    if len(temps) < 3:
        raise ModelError("the PTAT law needs three temperatures")
    resistance = []
    for temp in temps:
        current = bias_runs[temp]["i_ptat"]
        if current <= 0:
            raise ModelError(f"I_PTAT of {current} A at {temp} C")
        resistance.append(thermal_voltage(temp) * LN_N / current)
    offsets = np.array(temps) - 27.0
    tc2, tc1, r0 = np.polyfit(offsets, resistance, 2)
    if 27.0 not in bias_runs:
        raise ModelError("the PTAT law needs a run at 27 C")
    return {"r_ptat": r0, "tc1": tc1 / r0, "tc2": tc2 / r0}


def rx_law(by_temp):
    """Fit the conveyors' mean rx_k over temperature to 1 + rx_tc1 dT + rx_tc2 dT^2 about 27 C"""
    temps = sorted(by_temp)
    if len(temps) < 3 or 27.0 not in by_temp:
        raise ModelError("the rx_k law needs three temperatures, 27 C among them")
    ratios = [np.mean([by_temp[t][f"rx_k{i}"] / by_temp[27.0][f"rx_k{i}"] for i in (1, 2, 3)])
              for t in temps]
    tc2, tc1, unity = np.polyfit(np.array(temps) - 27.0, ratios, 2)
    return {"rx_tc1": tc1 / unity, "rx_tc2": tc2 / unity}


def block_parameters(bias, blocks, temp):
    """Return the model's conveyor, node and capacitor parameters

    bias holds the bias bench's currents at the run's temperature and blocks the
    block bench's probe currents (ngspice's source currents, positive into the
    source's plus terminal) at F_LOW and F_REF.
    """
    vt = thermal_voltage(temp)
    low, ref = phasors(blocks, "lo"), phasors(blocks, "f0")
    omega = 2 * math.pi * F_REF
    ib = bias["ib1"]
    if min(bias["ib1"], bias["ib2"], bias["ib3"]) <= 0:
        raise ModelError("a conveyor bias is not positive")
    parameters = {}

    # Integrators: x current through the reference, z current into the held node;
    # the lag is that of the z current against the y voltage
    for index in (1, 2):
        ix_low, iz_low = low[f"vx{index}"], low[f"vz{index}"]
        if abs(ix_low) == 0 or abs(iz_low) == 0:
            raise ModelError(f"CCCII{index} carries no x or z current")
        parameters[f"rx_k{index}"] = (1 / ix_low).real * 2 * ib / vt
        parameters[f"alpha{index}"] = abs(iz_low / ix_low)
        lag = lag_of(ref[f"vz{index}"] / iz_low)
        parameters[f"phase{index}_deg"] = -math.degrees(lag)
        parameters[f"tau{index}"] = max(math.tan(lag), 0.0) / omega

    # Damping conveyor: x admittance sets Rx3, z over x its gain, and the lag is
    # that of the z current against the x voltage
    ix3_low, ix3_ref = -low["vx3"], -ref["vx3"]
    iz3_low, iz3_ref = low["vz3"], ref["vz3"]
    if abs(ix3_low) == 0 or abs(iz3_low) == 0:
        raise ModelError("CCCII3 carries no x or z current")
    ib3 = ib / BIAS_Q
    parameters["rx_k3"] = (1 / ix3_low).real * 2 * ib3 / vt
    parameters["alpha3"] = abs(iz3_low / ix3_low)
    lag3 = lag_of(iz3_ref / iz3_low)
    parameters["phase3_deg"] = -math.degrees(lag3)
    parameters["tau3"] = max(math.tan(lag3), 0.0) / omega
    lag_x3 = lag_of(ix3_ref / ix3_low)
    parameters["phase_x3_deg"] = -math.degrees(lag_x3)
    parameters["taux3"] = max(math.tan(lag_x3), 0.0) / omega

    # Node loads: y of the conveyor that senses the node, z of the one that drives it
    y_n1 = -ref["vy2"] - ref["vzw1"]
    y_n2 = -ref["vy1"] - ref["vzw2"]
    g_n1 = (-low["vy2"] - low["vzw1"]).real
    g_n2 = (-low["vy1"] - low["vzw2"]).real
    parameters.update(g1=max(g_n1, 0.0), g2=max(g_n2, 0.0),
                      cp1=y_n1.imag / omega, cp2=y_n2.imag / omega)

    # Capacitors behind their leads, read from the reactance
    for side, probe in ((1, "vc1"), (2, "vd2")):
        impedance = -1 / ref[probe]
        if impedance.imag >= 0:
            raise ModelError(f"capacitor {side} does not look capacitive")
        parameters[f"cap{side}"] = -1 / (omega * impedance.imag)
        parameters[f"rs{side}"] = impedance.real
    return parameters


def run_ngspice(text, folder, name):
    """Run one deck in folder with the AC runner's ngspice call; refuse a failed run"""
    output = acbench.run_ngspice(text, Path(folder), name, quiet=True)
    if output is None:
        raise ModelError(f"ngspice failed on {name}, see {Path(folder) / (name + '.log')}")
    return output


def with_header(deck, header, cells, temp=None, **values):
    """Put the corner's header and cells under a deck's title, with its parameters set"""
    title, body = Path(deck).read_text().split("\n", 1)
    if temp is not None:
        header, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", header, flags=re.M | re.I)
        if count != 1:
            raise ModelError("the corner's header does not set .temp once")
    for name, value in values.items():
        body, count = re.subn(rf"(^\.param\b.*?\b{name}=)\S+", rf"\g<1>{value:.6g}", body,
                              flags=re.M | re.I)
        if count != 1:
            raise ModelError(f"parameter {name} is not set once in {deck}")
    return f"{title}\n{header}\n{cells}\n{body}"


def model_line(name, parameters, **pins):
    values = {**parameters, **pins}
    return f".model {name} motbiq " + " ".join(f"{key}={value:.8g}" for key, value in values.items())


def model_sweep(parameters, folder, name, temp, instances):
    """Return each model instance's AC response as (frequency, complex), instances given as (label, pins)"""
    lines = [f"motbiq model {name}", f".temp {temp:g}"]
    for label, pins in instances:
        lines += [model_line(f"m_{label}", parameters, **pins),
                  f"I_{label} 0 in_{label} dc 0 ac 1", f"N_{label} in_{label} out_{label} m_{label}",
                  f"V_{label} out_{label} 0 0"]
    lines += [".control", "set num_threads=1", f"pre_osdi {OSDI}", "ac dec 200 1e6 100e6"]
    lines += [f"wrdata {name}_{label}.txt i(v_{label})" for label, _ in instances]
    lines += [".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, name)
    found = {}
    for label, _ in instances:
        record = np.loadtxt(folder / f"{name}_{label}.txt")
        found[label] = (record[:, 0], record[:, 1] + 1j * record[:, 2])
    return found


def model_f0(parameters, folder, name, temp, instances):
    """Return the BP f0 of each model instance, given as (label, pins)"""
    found = {}
    for label, (frequency, response) in model_sweep(parameters, folder, name, temp, instances).items():
        try:
            found[label] = f0_q(frequency, response)[0]
        except MeasureError as error:
            raise ModelError(f"model {name} {label}: {error}")
    return found


def transistor_f0(folder):
    """Run the f0 bench on the whole IP at this corner and return its f0"""
    run = folder / "f0"
    run.mkdir(exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if spiceinit.is_file():
        (run / ".spiceinit").write_text(spiceinit.read_text())
    say("running the f0 bench on the transistors")
    result = subprocess.run([sys.executable, "tb/acbench.py", "tb/f0.sp", sys.executable, "-m",
                             "measure", "bp", "f0_ac.txt"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(run)})
    (run / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the f0 bench failed, see {run / 'bench.log'}")
    return read_figures(result.stdout, ("f0_mhz",))["f0_mhz"] * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        if not OSDI.is_file():
            raise ModelError(f"{OSDI} is missing: run make model")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

        # Bias: I_PTAT and the mirror's outputs at each temperature of the law
        bias_runs = {}
        for law_temp in sorted(set(LAW_TEMPS) | {temp}):
            text = run_ngspice(with_header(ROOT / "model/bias.sp", header, cells, law_temp),
                               folder, f"bias_{law_temp:g}")
            bias_runs[law_temp] = read_figures(text, BIAS_NAMES)
        bias = bias_runs[temp]
        parameters = law({t: bias_runs[t] for t in LAW_TEMPS})
        parameters["k_mirror"] = bias["ib1"] / bias["i_ptat"]

        # Blocks at each temperature, biased as the bias bench found there
        names = [f"{point}_{probe}_{part}" for point in ("lo", "f0") for probe in PROBES
                 for part in ("re", "im")]
        by_temp = {}
        for block_temp in sorted(bias_runs):
            text = run_ngspice(with_header(ROOT / "model/blocks.sp", header, cells, block_temp,
                                           **{name: bias_runs[block_temp][name]
                                              for name in BIAS_NAMES[1:]}),
                               folder, f"blocks_{block_temp:g}")
            by_temp[block_temp] = block_parameters(bias_runs[block_temp], read_figures(text, names),
                                                   block_temp)
        blocks = dict(by_temp[temp])
        reported = {key: blocks.pop(key) for key in list(blocks) if key.startswith("phase")}
        parameters.update(blocks)
        parameters.update(rx_law({t: by_temp[t] for t in LAW_TEMPS}))
        for index in (1, 2, 3):
            parameters[f"rx_k{index}"] = by_temp[27.0][f"rx_k{index}"]
        parameters["ib_const"] = parameters["k_mirror"] * thermal_voltage(27.0) * LN_N / parameters["r_ptat"]
        for key, value in sorted(parameters.items()):
            say(f"{key} = {value:.6g}")
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))

        # Model f0 against the transistors at this corner and code 24
        measured = transistor_f0(folder)
        modelled = model_f0(parameters, folder, "corner", temp,
                            [("ptat", {"fsel": 2, "qsel": 2, "trim": TRIM_CENTRE})])["ptat"]

        # Trim at 27 C on the model, then its drift with both biases
        codes = model_f0(parameters, folder, "trim", 27.0,
                         [(f"t{code}", {"fsel": 2, "qsel": 2, "trim": code}) for code in range(64)])
        code = min(range(64), key=lambda c: abs(codes[f"t{c}"] - TARGET_HZ))
        drift = {"ptat": [], "const": []}
        for drift_temp in DRIFT_TEMPS:
            found = model_f0(parameters, folder, f"drift_{drift_temp:g}", drift_temp,
                             [("ptat", {"fsel": 2, "qsel": 2, "trim": code, "bias": 0}),
                              ("const", {"fsel": 2, "qsel": 2, "trim": code, "bias": 1})])
            for key in drift:
                drift[key].append(found[key])
        centre = DRIFT_TEMPS.index(27.0)
    except (ModelError, KeyError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)

    def spread(values):
        return max(abs(value / values[centre] - 1) for value in values) * 100

    print(f"f0_transistor_mhz = {measured / 1e6:.4f}")
    print(f"f0_model_mhz = {modelled / 1e6:.4f}")
    print(f"f0_error_pct = {abs(modelled / measured - 1) * 100:.3f}")
    print(f"trim_code = {code}")
    print(f"drift_pct = {spread(drift['ptat']):.3f}")
    print(f"today_drift_pct = {spread(drift['const']):.3f}")
    for key, value in reported.items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    main()
