#!/usr/bin/env python3
"""Device headroom bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import RAMP_MARKS  # noqa: E402

RAMP_NS = 500
START_NS = 3000
HOLD_NS = 400
WINDOW_NS = 100
EDGE_NS = 1
SLOW_EDGE_NS = 10
LONG_STEPS_NS = [10, 5, 2]
SPARSE_STEPS_NS = [10, 2]
SHUNT = "rshunt=1e10"
PD_HOLD_NS = 2000
PD_SETTLE_NS = 1000000
PD_STEP_NS = 10000
RELEASE_NS = 200
WAKE_NS = 3000
TONE_HZ = 10.7e6
TONE_BUILD_PERIODS = 20
TONE_PERIODS = 4
# A mark corner every sixteenth of the tone's period: after each corner ngspice cuts the step
# to a tenth of the gap and lets it grow again, which gives about 80 steps per period. With a
# corner every 64th of a period the tone run took 17,213 steps and 246 s at typical.
MARKS_PER_PERIOD = 16
SOURCE_OHM = 1000
IB_UA = 8.7

VCE_KNEE = 0.35
IDLE_A = 10e-9
TRIM_NOMINAL = 24

FUNCTIONS = ["LP", "HP", "BP", "BR", "AP"]
PINS = ["pd", "fsel2", "fsel1", "fsel0", "qsel2", "qsel1", "qsel0",
        "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN_MODEL = "npn13g2"
RAILS = {"sg13_hv_nmos": "vdd", "sg13_lv_nmos": "vdd", "sg13_hv_pmos": "0", "sg13_lv_pmos": "0"}
LOGIC_CELLS = {"motbiq_ctrl"}
SHIFTER_CELL = "level_shifter"
STARTUP_NETS = {("ptat_core", "st")}
CELL_FILES = ["spice/motbiq.spice"]
LOAD_FILE = "tb/next_stage.spice"
SOURCE = (Path(__file__).resolve().parent / "source.inc").read_text()
TOP = ("xdut", "vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0 "
       "trim5 trim4 trim3 trim2 trim1 trim0")


def say(message):
    print(f"headroom: {message}", file=sys.stderr, flush=True)


def fail(message):
    say(f"error: {message}")
    sys.exit(1)


# Flatten the netlist

def read_subcircuits(texts):
    cells = {}
    current = None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                pins = [w.lower() for w in words[2:] if "=" not in w]
                current = cells.setdefault(words[1].lower(), {"pins": pins, "parts": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [w.lower() for w in words if "=" not in w]
                settings = " ".join(sorted(w.lower() for w in words if "=" in w))
                current["parts"].append((positional[0], positional[1:-1], positional[-1], settings))
    return cells


def flatten(cells, name, path, nets, found):
    cell = cells[name]
    local = dict(zip(cell["pins"], nets))

    def net(label):
        if label == "0":
            return "0"
        return local.get(label, f"{path}.{label}")

    for instance, pins, model, settings in cell["parts"]:
        where = f"{path}.{instance}"
        mapped = [net(p) for p in pins]
        if model in MOS_MODELS:
            found["mos"].append({"path": where, "model": model, "nets": mapped,
                                 "cell": name, "local": pins, "settings": settings})
        elif model == NPN_MODEL:
            found["npn"].append({"path": where, "nets": mapped, "settings": settings})
        elif model == SHIFTER_CELL:
            shifter = cells[model]["pins"]
            found["control"].update((mapped[shifter.index("out")], mapped[shifter.index("outb")]))
            found["shifters"] += 1
        elif model in cells and model not in LOGIC_CELLS:
            flatten(cells, model, where, mapped, found)
        elif model not in cells and model not in LOGIC_CELLS and not model.startswith("cap"):
            found["other"].append(mapped[:2])


def group(devices):
    # Parallel devices of equal size on the same nets behave alike, so one is saved for all.
    groups = {}
    for device in devices:
        parent = device["path"].rsplit(".", 1)[0]
        key = (parent, device.get("model"), tuple(device["nets"]), device["settings"])
        if key in groups:
            groups[key]["count"] += 1
        else:
            groups[key] = dict(device, count=1)
    return list(groups.values())


def conducting_ends(found, mos, npn):
    # Count the DC paths into each net: MOS drains and sources, npn13G2 terminals,
    # resistor ends and the IP's own pins. Gates, bulks and capacitors carry no DC.
    count = {}
    for device in mos:
        for net in (device["nets"][0], device["nets"][2]):
            count[net] = count.get(net, 0) + 1
    for device in npn:
        for net in device["nets"][:3]:
            count[net] = count.get(net, 0) + 1
    for ends in found["other"]:
        for net in ends:
            count[net] = count.get(net, 0) + 1
    for net in found["ports"]:
        count[net] = count.get(net, 0) + 1
    return count


def resistor_rule(device, mos, ends):
    # A MOS acts as a resistor, and no saturation rule applies to it, when its gate sits on the
    # supply rail that turns it fully on, or when its drain is the inner node of a series stack
    # with one gate, because then it is a slice of one long channel whose drain end alone can
    # saturate.
    drain, gate, _, _ = device["nets"]
    if gate == RAILS.get(device["model"]):
        return "resistor (gate on the rail that turns it on)"
    if ends.get(drain) == 2 and any(
            other is not device and other["model"] == device["model"]
            and other["nets"][1] == gate and other["nets"][2] == drain for other in mos):
        return "resistor (inner slice of a series stack with one gate)"
    return None


def classify(found):
    checked, left_out = [], {}
    every_mos = group(found["mos"])
    every_npn = group(found["npn"])
    ends = conducting_ends(found, every_mos, every_npn)
    for device in every_mos:
        drain, gate, source, _ = device["nets"]
        local_drain, local_gate = device["local"][0], device["local"][1]
        resistor = resistor_rule(device, every_mos, ends)
        if gate in found["control"]:
            rule = "switch (gate on a level shifter output)"
        elif drain == gate:
            rule = "diode-connected (drain on gate)"
        elif {(device["cell"], local_drain), (device["cell"], local_gate)} & STARTUP_NETS:
            rule = "start-up (drain or gate on the PTAT start-up node)"
        elif resistor:
            rule = resistor
        else:
            checked.append(device)
            continue
        left_out.setdefault(rule, []).append(device)
    npns = [d for d in every_npn if d["nets"][0] != d["nets"][1]]
    diodes = [d for d in every_npn if d["nets"][0] == d["nets"][1]]
    return checked, left_out, every_npn, npns, diodes


def load_devices(texts):
    cells = read_subcircuits(texts)
    if "motbiq" not in cells:
        fail("no motbiq subcircuit")
    nets = TOP[1].split()
    if len(cells["motbiq"]["pins"]) != len(nets):
        fail(f"motbiq has {len(cells['motbiq']['pins'])} pins, the bench drives {len(nets)}")
    found = {"mos": [], "npn": [], "other": [], "control": set(), "shifters": 0,
             "ports": set(nets) - {"0"}}
    flatten(cells, "motbiq", TOP[0], nets, found)
    if not found["mos"] and not found["npn"]:
        fail("motbiq holds no transistor")
    return found


def vector(device, quantity):
    return f"@n.{device['path']}.n{device['model']}[{quantity}]"


def label(device):
    text = device["path"].upper()
    return text if device["count"] == 1 else f"{text} (one of {device['count']} in parallel)"


# Build the states and their pins

def weights(function, q):
    weight = 1 if q == 1 else 2
    return {0: (0, weight, 0), 1: (1, weight, 1), 2: (1, 0, 0), 3: (1, 0, 1), 4: (2, 0, 1)}[function]


def active_states():
    states = [(function, q, TRIM_NOMINAL) for function in range(len(FUNCTIONS)) for q in range(1, 8)]
    return states + [(2, 2, 0), (2, 2, 63)]


def state_name(state):
    function, q, trim = state
    return f"{FUNCTIONS[function]}, Q {q}, trim {trim}"


def pin_levels(state, pd):
    function, q, trim = state
    code = [pd] + [(function >> k) & 1 for k in (2, 1, 0)] + [(q >> k) & 1 for k in (2, 1, 0)] \
        + [(trim >> k) & 1 for k in (5, 4, 3, 2, 1, 0)]
    return dict(zip(PINS, code))


def pin_sources(steps, ramp, edge_ns=EDGE_NS):
    # steps: (time in ns, {pin: level}) with the first at 0
    lines = []
    for pin in PINS:
        first = steps[0][1][pin]
        points = [(0, 0), (RAMP_NS, first)] if ramp else [(0, first)]
        for (time, levels), (_, before) in zip(steps[1:], steps[:-1]):
            if levels[pin] != before[pin]:
                points += [(time, before[pin]), (time + edge_ns, levels[pin])]
        text = " ".join(f"{t:g}n {'{vdd_logic}' if v else '0'}" for t, v in points)
        lines += [f"V{pin} {pin}_drive 0 pwl({text})", f"R{pin} {pin}_drive {pin} {SOURCE_OHM}"]
    return lines


def deck(title, prologue, supplies, pins, tone, saves, analysis, raw, solver="klu", extra=""):
    # KLU runs about a third faster than SPARSE here and gives the same waveforms.
    lines = [title, prologue, f".option method=gear reltol=1e-4 {solver} {extra}".rstrip(), ""]
    lines += supplies + pins + [tone, SOURCE,
                                f"{TOP[0].upper()} {TOP[1]} motbiq",
                                "Vout iout iout_l 0", "XLOAD vdd 0 iout_l next_stage", ""]
    for k in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[k:k + 6]))
    lines += ["", ".control", "set num_threads=1", analysis, f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, folder, name, retry=False):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    say(f"running {path.name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if retry and re.search(r"Timestep too small", output, re.I):
        say(f"{name}: timestep too small")
        return False
    if result.returncode != 0 or re.search(
            r"^\s*(Error|Fatal)|Timestep too small|simulation\(s\) aborted|"
            r"no such vector", output, re.M | re.I):
        fail(f"{name}: ngspice failed, see {log}")
    return True


def read_raw(path):
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(l for l in header if l.startswith("No. Variables:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + k].split()[1] for k in range(count)]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    points = values.size // count
    if points < 2:
        fail(f"{path}: the transient holds no points")
    table = values[:points * count].reshape(points, count)
    waves = {name.lower(): table[:, k] for k, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9
    return waves


# Judge the waveforms

class Worst:
    def __init__(self, larger):
        self.larger = larger
        self.value = None
        self.where = None

    def offer(self, value, device, time, segments):
        if self.value is None or (value > self.value if self.larger else value < self.value):
            self.value = value
            self.where = (device, time, segment_at(segments, time))


def segment_at(segments, time):
    for start, stop, name in segments:
        if start <= time <= stop:
            return name
    return segments[-1][2]


def wave(waves, name):
    # ngspice wraps a device quantity in v() or i() by its unit
    for key in (name, f"v({name})", f"i({name})"):
        if key in waves:
            return waves[key]
    fail(f"vector {name} missing from the raw file")


def node(waves, net):
    return 0.0 if net == "0" else wave(waves, f"v({net})")


def quantity(waves, device, name):
    return wave(waves, vector(device, name).lower())


def scan(waves, segments, windows, all_npn, npns, mos, vce_max, vbe_reverse, margin, per_state):
    time = waves["time"]
    for name, array in waves.items():
        if not np.all(np.isfinite(array)):
            fail(f"vector {name} holds a non-finite value")

    # Largest VCE and reverse base-emitter bias over the whole waveform
    for title, overall, terminals in (("VCE", vce_max, (0, 2)), ("reverse VBE", vbe_reverse, (2, 1))):
        run = Worst(True)
        for device in all_npn:
            high, low = (device["nets"][k] for k in terminals)
            stress = node(waves, high) - node(waves, low)
            k = int(np.argmax(stress))
            run.offer(float(stress[k]), device, float(time[k]), segments)
        device, at, name = run.where
        say(f"largest {title} {run.value:.3f} V, {label(device)} at {at:.0f} ns ({name})")
        overall.offer(run.value, device, at, segments)

    # Margins in the settled windows
    # A MOS below 10 nA sits in a branch that the trim, Q or weight code has switched off,
    # so it is not judged at that point. Under the tone an off branch still passes tens of
    # nA through its capacitances, so a MOS is judged at all only if its mean current in the
    # window reaches 10 nA.
    for start, stop, name in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            fail(f"too few points in the window of {name}")
        state = Worst(False)
        for device in npns:
            collector, _, emitter, _ = device["nets"]
            headroom = (node(waves, collector) - node(waves, emitter))[inside] - VCE_KNEE
            k = int(np.argmin(headroom))
            state.offer(float(headroom[k]), device, float(time[inside][k]), segments)
        for device in mos:
            headroom = (quantity(waves, device, "vds") - quantity(waves, device, "vdss"))[inside]
            current = quantity(waves, device, "ids")[inside]
            mean = np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])
            conducting = np.abs(current) >= IDLE_A
            if abs(mean) < IDLE_A or not np.any(conducting):
                continue
            headroom = np.where(conducting, headroom, np.inf)
            k = int(np.argmin(headroom))
            state.offer(float(headroom[k]), device, float(time[inside][k]), segments)
        if state.value is None:
            fail(f"no device to judge in {name}")
        per_state[name] = state
        margin.offer(state.value, state.where[0], state.where[1], segments)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    root = Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    project = [(root / name).read_text() for name in CELL_FILES]
    load = (root / LOAD_FILE).read_text()
    prologue = "\n".join([header, cells_text] + project + [load])

    # Flatten the IP
    say("flattening the IP")
    found = load_devices([cells_text] + project)
    mos, left_out, all_npn, npns, diodes = classify(found)
    say(f"{len(found['npn'])} npn13G2 in {len(all_npn)} groups, {len(npns)} judged")
    say(f"{len(found['mos'])} MOS outside the decoder and the {found['shifters']} level shifters"
        f" in {len(mos) + sum(map(len, left_out.values()))} groups, {len(mos)} judged")
    for rule, devices in left_out.items():
        say(f"left out, {rule}: " + " ".join(d["path"].upper() for d in devices))
    say("left out, diode-connected npn13G2: " + " ".join(d["path"].upper() for d in diodes))
    nets = sorted({d["nets"][k] for d in all_npn for k in (0, 1, 2)} - {"0"})
    saves = [f"v({n})" for n in nets] + [vector(d, q) for d in mos for q in ("vds", "vdss", "ids")]
    say(f"saving {len(saves)} vectors")

    # Step the static states after the supply ramp
    # Margins are judged in the active states only, because power-down leaves every device unbiased.
    states = active_states()
    steps = [(0, pin_levels(states[0], 0))]
    segments = [(0, START_NS, f"supply ramp, then {state_name(states[0])}")]
    windows = [(START_NS - WINDOW_NS, START_NS, state_name(states[0]))]
    time = START_NS
    for state in states[1:]:
        steps.append((time, pin_levels(state, 0)))
        segments.append((time, time + HOLD_NS, state_name(state)))
        windows.append((time + HOLD_NS - WINDOW_NS, time + HOLD_NS, state_name(state)))
        time += HOLD_NS
    steps.append((time, pin_levels(states[-1], 1)))
    segments.append((time, time + PD_HOLD_NS, "power-down entry"))
    stop = time + PD_HOLD_NS
    ramp = [f"Vdd vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
            f"Vdl vdd_logic 0 pwl(0 0 {RAMP_NS}n {{vdd_logic}})"]
    # Run first with a 5 ns step cap and every node shunted by 10 Gohm, which the slow corner
    # needed in the clean-clone runs of commits ddc64a7, 9eeb3a5 and 496f3c2, after every
    # earlier try of those runs had stopped with 'timestep too small' (5.2 to 8.7 minutes).
    # Every corner runs it first, so that all take their figures at the same step cap; at
    # typical and fast it moved vce_max_v from 2.1476 to 2.1387 V and from 2.4253 to 2.4161
    # V, and margin_mv at fast from -394.8 to -396.2 mV (signoff sim headroom on commit
    # 496f3c2 with the change). Then a 10 ns cap, and cheap changes of the step sequence,
    # which decides most stalls (Power-up retries that cost minutes, in the design notes):
    # three corners of a bench-only source just before the supply ramp's end, then the shunt
    # alone, because the PTAT core's npn13G2 can stall at zero current on the power-down edge
    # whatever the solver or step. Then 10 ns pin edges, the sparse solver, a 2 ns step cap and
    # the shunt, because with fast silicon at -20 C every other try stopped, the last at
    # CCCII1's QL4 on the 1 ns edge into Q setting 4 (the states are judged at the end of
    # each hold, so the edge does not reach the figures). Then a 2 ns cap under KLU and
    # SPARSE, as the start-up after the ramp and the edge into BP at fast silicon, cold, have
    # needed.
    marks = [f"Vrampmark rampmark 0 {RAMP_MARKS}", "Rrampmark rampmark 0 1k"]
    tries = [("klu", LONG_STEPS_NS[1], SHUNT, EDGE_NS, []),
             ("klu", LONG_STEPS_NS[0], "", EDGE_NS, []),
             ("klu", LONG_STEPS_NS[0], "", EDGE_NS, marks),
             ("klu", LONG_STEPS_NS[0], SHUNT, EDGE_NS, []),
             ("sparse", SPARSE_STEPS_NS[-1], SHUNT, SLOW_EDGE_NS, []),
             ("klu", LONG_STEPS_NS[2], SHUNT, EDGE_NS, [])] \
        + [("sparse", step, SHUNT, EDGE_NS, []) for step in SPARSE_STEPS_NS]
    for index, (solver, step, extra, edge, more) in enumerate(tries):
        text = deck("motbiq headroom, static states", prologue, ramp + more,
                    pin_sources(steps, True, edge), "Iin 0 src 0", saves,
                    f"tran 10n {stop}n 0 {step}n", "states.raw", solver, extra)
        if run_ngspice(text, folder, "states", retry=index + 1 < len(tries)):
            break
        solver, step, extra, edge, more = tries[index + 1]
        say(f"running the states again with {solver}, steps of at most {step} ns {extra}"
            f" and {edge} ns pin edges{', with corners before the ramp ends' if more else ''}")
    vce_max, vbe_reverse, margin, per_state = Worst(True), Worst(True), Worst(False), {}
    scan(read_raw(folder / "states.raw"), segments, windows, all_npn, npns, mos,
         vce_max, vbe_reverse, margin, per_state)
    worst_name = min(per_state, key=lambda name: per_state[name].value)
    worst = next(s for s in states if state_name(s) == worst_name)

    # Hold power-down from a supply ramp, then release into the worst state and add the tone
    # One transient runs the whole sequence. A restart from the held state with uic left the
    # npn13G2 internal nodes at zero, and the PTAT core's diode stopped the first time point
    # with a NaN from its self-heating. A bench-only mark source caps the step from shortly
    # before the release, so the hold still runs with long steps.
    peak_ua = 2 * IB_UA / (worst[1] * max(weights(worst[0], worst[1])))
    say(f"worst static state {worst_name}, tone of {peak_ua:.3g} uA peak")
    period_ns = 1e9 / TONE_HZ
    release_ns = RAMP_NS + PD_SETTLE_NS
    tone_ns = release_ns + WAKE_NS
    stop = tone_ns + (TONE_BUILD_PERIODS + TONE_PERIODS) * period_ns
    steps = [(0, pin_levels(worst, 1)), (release_ns, pin_levels(worst, 0))]
    tone = f"Iin 0 src sin(0 {peak_ua:.6g}u {TONE_HZ:.6g} {tone_ns}n)"
    tone_name = f"tone in {worst_name}, {peak_ua:.3g} uA peak"
    segments = [(0, RAMP_NS, "supply ramp in power-down"),
                (RAMP_NS, release_ns, "power-down hold"),
                (release_ns, tone_ns, f"release into {worst_name}"),
                (tone_ns, stop, tone_name)]
    windows = [(tone_ns - WINDOW_NS, tone_ns, f"{worst_name}, after release"),
               (stop - TONE_PERIODS * period_ns, stop, tone_name)]
    for attempt, (divider, solver, extra) in enumerate(((1, "klu", ""), (1, "klu", SHUNT),
                                                        (2, "klu", SHUNT), (2, "sparse", SHUNT))):
        step_ns = period_ns / MARKS_PER_PERIOD / divider
        mark = [f"Vmark mark 0 pwl(0 0 {step_ns:.6g}n 1 {2 * step_ns:.6g}n 0) r=0 td={release_ns - RELEASE_NS}n",
                "Rmark mark 0 1k"]
        text = deck("motbiq headroom, power-down, release and tone", prologue, ramp + mark,
                    pin_sources(steps, True), tone, saves,
                    f"tran 10n {stop:.6g}n 0 {PD_STEP_NS}n", "tone.raw", solver, extra)
        if run_ngspice(text, folder, "tone", retry=attempt < 3):
            break
        say(f"running the power-down, release and tone again, try {attempt + 2}")
    scan(read_raw(folder / "tone.raw"), segments, windows, all_npn, npns, mos,
         vce_max, vbe_reverse, margin, per_state)

    # Report the devices and states behind the figures
    for name, state in per_state.items():
        say(f"margin {1000 * state.value:7.1f} mV in {name}, set by {label(state.where[0])}")
    device, time, name = vce_max.where
    say(f"vce_max_v set by {label(device)} at {time:.0f} ns ({name})")
    device, time, name = vbe_reverse.where
    say(f"vbe_reverse_v set by {label(device)} at {time:.0f} ns ({name})")
    device, time, name = margin.where
    say(f"margin_mv set by {label(device)} at {time:.0f} ns ({name})")
    print(f"vce_max_v = {vce_max.value:.4f}")
    print(f"vbe_reverse_v = {vbe_reverse.value:.4f}")
    print(f"margin_mv = {1000 * margin.value:.1f}")


if __name__ == "__main__":
    main()
