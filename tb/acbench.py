#!/usr/bin/env python3
"""Two-pass AC bench runner

The whole IP has no operating point that ngspice's DC solver finds from zero:
npn13G2 self-heating gives NaN at zero current, and the two integrator nodes
are held only by the filter's loop. So the bench first powers the circuit up
in a transient (every supply of the deck carries a PWL ramp beside its DC
value), takes every node voltage at the end as a .nodeset, and then runs the
deck's own .control section (op, ac, noise, or a transient that starts settled)
from there, with the supplies held at their DC values.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# KLU runs the power-up about a quarter faster than the sparse solver here. The
# analyses keep the sparse solver, because KLU breaks .noise. Each run stores only
# its last 15 %, which the nodesets and the settling and oscillation checks read,
# because a whole record of every node ran to 650 MB.
#
# An npn13G2 of the PTAT core, the bias mirror or an x-port reference can stop the
# power-up with "timestep too small" (its self-heating meets NaN near zero current,
# mostly cold), and whether it stops depends on the step sequence more than on the
# step size. In the 21 slow notch runs of commit a417d85, 6 stopped just after the
# supply ramp's end at 0.5 us and 3 near 1.6 us. So the retries first change the
# step sequence cheaply and then cap the step hard. Three corners of a bench-only
# source just before the ramp's end alone let 16 of those 21 through, and each of
# the other 5 stopped between 1.6 and 2.3 us; of those 5, a 7 ns cap with the same
# corners let 4 through, and three more corners 100 ns before the stop a different
# 4. The retries take the cap first, because at slow, 27 C, the power-up of the
# trim bench stopped at 1.378 us with and without the corners before the stop, and
# got through with the cap; then a 1 ns cap under KLU and under the sparse solver
# (Power-up retries that cost minutes, in the design notes).
RAMP_MARKS = "pwl(0 0 450n 0 451n 1 452n 0)"
# Corners before a stop are added only where they fall past the ramp's own corners
STOP_MARKS_FROM_NS = 460
STOP_MARKS_BEFORE_NS = 100
RAMP_RUNS = (("tran 10n 4u 3.4u", "klu", False, False),
             ("tran 10n 4u 3.4u 7n", "klu", True, False),
             ("tran 10n 4u 3.4u", "klu", True, True),
             ("tran 1n 4u 3.4u 1n", "klu", False, False),
             ("tran 1n 4u 3.4u 1n", "sparse", False, False))
STOPPED_AT = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
# A 1e12 ohm shunt on every node (1 pA at 1 V) lets the operating point converge
# from the nodesets, where without it the npn13G2 thermal model met NaN
SHUNT_OHM = 1e12
# optran's flags: Newton, gmin steps, source steps, then its own transient's
# step, length and ramp. A step of 0 turns that transient off, because from the
# zero state it ran for many minutes at the slow corner (a trim run of the
# clean-clone run of commit 96af045), where the Newton solve alone converged in
# seconds. The last tries step the sources, or gmin.
OP_NEWTON = "1 0 0 0 1u 0"
OP_SOURCE = "1 0 1 0 1u 0"
OP_GMIN = "1 1 0 0 1u 0"
# A step of pins from a settled state: the pins move at STEP_AT, and the run stores
# its last 0.5 us for the nodesets and the settling and oscillation checks
STEP_AT = "20n"
STEP_RUN = "tran 10n 1.5u 1u"
# The checks read the last 0.4 us of a record (a tenth of the power-up), over four
# periods at 10.7 MHz
TAIL = 0.4e-6
SETTLED_SHARE = 0.9
SETTLED_VOLTS = 0.01
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$")


def fail(message):
    print(f"acbench: error: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck, folder, name, quiet=False):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"acbench: running {path.name}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        if quiet:
            return None
        fail(f"{name}: ngspice failed, see {log}")
    return text


def oscillating(record, share=SETTLED_SHARE, volts=SETTLED_VOLTS, cycles=3, dying=0.9):
    """Return (node, peak-to-peak volts, hertz) of the widest node that swings
    about its mean over the record's last part, or None when none does

    A node counts as swinging when it moves more than `volts` peak to peak and
    rises through its mean at least `cycles` + 1 times, so that a slow drift such
    as the keeper's reference is not taken for an oscillation. A ring whose
    swing over the second half of that part is below `dying` times its swing
    over the first half is dying away, and its operating point still exists.
    """
    start = share * record[-1]["time"]
    tail = [point for point in record if point["time"] >= start]
    worst = None
    for node in tail[-1]:
        # Skip the npn13G2 thermal nodes, whose values are kelvin
        if not node.startswith("v(") or "#" in node or node.endswith(".t)"):
            continue
        values = [point[node] for point in tail]
        swing = max(values) - min(values)
        if swing <= volts or (worst and swing <= worst[1]):
            continue
        mean = sum(values) / len(values)
        rising = [tail[k]["time"] for k in range(1, len(values))
                  if values[k - 1] < mean <= values[k]]
        if len(rising) <= cycles:
            continue
        half = len(values) // 2
        if max(values[half:]) - min(values[half:]) < dying * (max(values[:half]) - min(values[:half])):
            continue
        worst = (node, swing, (len(rising) - 1) / (rising[-1] - rising[0]))
    return worst


class NodeSets:
    """Nodeset lines for every node, and for the nodes settled at the ramp's end"""

    def __init__(self, every, settled):
        self.every, self.settled = every, settled


def read_ascii_raw(path):
    """Return the points of an ASCII raw file, which must hold at least two"""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        fail(f"{path}: not an ASCII raw file")
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    held = len(numbers) // count
    if held < 2:
        fail(f"{path}: holds {held} points, fewer than 2")
    return [dict(zip(names, numbers[point * count:(point + 1) * count]))
            for point in range(held)]


def held_supplies(circuit):
    """The circuit with each ramped source held at its DC value (its PWL dropped)"""
    return re.sub(r"^(V\S+\s+\S+\s+\S+\s+dc\s+\{[^}]*\})\s+pwl\([^)]*\)", r"\1", circuit,
                  flags=re.M | re.I)


def without_saves(circuit):
    """The circuit without its .save lines, so that a transient keeps every node"""
    return re.sub(r"^\.save\b.*$", "", circuit, flags=re.M | re.I)


class Bench:
    """A deck split around its .control section, with the corner's header and cells"""

    def __init__(self, deck_path, header=None):
        self.root = Path.cwd()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        if header is None:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

        # Inline the deck's includes from the project root
        text = Path(deck_path).read_text()
        while re.search(r"^\.include\s", text, re.M | re.I):
            text = re.sub(r"^\.include\s+(\S+)\s*$", self._inline, text, flags=re.M | re.I)
        title, body = text.split("\n", 1)
        match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", body, re.M | re.S | re.I)
        if not match:
            fail("the deck has no .control section")
        self.start = f"{title}\n{header}\n{cells}\n"
        self.before, self.control, self.after = body[:match.start()], match.group(1), body[match.end():]

    def _inline(self, match):
        target = self.root / match.group(1).strip('"')
        if not target.exists():
            fail(f"missing include {target}")
        return target.read_text()

    def with_params(self, text=None, **values):
        """Return the circuit part (or `text`) with some .param values replaced"""
        text = self.before if text is None else text
        for name, value in values.items():
            text, count = re.subn(rf"(^\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", text,
                                  flags=re.M | re.I)
            if count != 1:
                fail(f"parameter {name} is not set once in the deck")
        return text

    def power_up(self, circuit, name="ramp"):
        """Ramp the supplies in a transient and return the final node voltages as .nodeset lines"""
        ramped = re.sub(r"^(V\S+\s+\S+\s+\S+)\s+dc\s+\{[^}]*\}\s+(pwl)", r"\1 \2", circuit,
                        flags=re.M | re.I)

        # Keep every node voltage: the deck's own .save lines are for its analyses
        ramped = without_saves(ramped)

        # Retry with other step sequences, then step caps, when ngspice stops with
        # "timestep too small"
        stopped_ns = None
        for number, (run, solver, ramp_marks, stop_marks) in enumerate(RAMP_RUNS):
            marks = ""
            if ramp_marks:
                marks += f"Vrampmark rampmark 0 {RAMP_MARKS}\nRrampmark rampmark 0 1k\n"
            if stop_marks and stopped_ns and stopped_ns - STOP_MARKS_BEFORE_NS > STOP_MARKS_FROM_NS:
                at = round(stopped_ns) - STOP_MARKS_BEFORE_NS
                marks += (f"Vstopmark stopmark 0 pwl(0 0 {at}n 0 {at + 1}n 1 {at + 2}n 0)\n"
                          "Rstopmark stopmark 0 1k\n")
            control = (f".option {solver}\n{marks}.control\nset num_threads=1\nset filetype=ascii\n"
                       f"{run}\nwrite {name}.raw\n.endc\n")
            last = number == len(RAMP_RUNS) - 1
            attempt = name if number == 0 else f"{name}_{number + 1}"
            if run_ngspice(self.start + ramped + control + self.after, self.folder, attempt,
                           quiet=not last) is not None:
                break
            stopped = STOPPED_AT.search((self.folder / f"{attempt}.log").read_text(errors="replace"))
            stopped_ns = float(stopped.group(1)) * 1e9 if stopped else None
            where = f" at {stopped_ns:.0f} ns" if stopped else ""
            print(f"acbench: {name} failed{where} with '{run}' under {solver}, retrying",
                  file=sys.stderr)
        return self.end_state(read_ascii_raw(self.folder / f"{name}.raw"), name)

    def end_state(self, record, name):
        """Check that a transient record ends settled and return its nodesets"""
        final = record[-1]
        self.iin_dc = final.get("i(vsrc)", final.get("vsrc#branch"))
        self.iout_dc = final.get("i(vout)", final.get("vout#branch"))

        # Refuse a transient that ends in a limit cycle: its operating point is not the
        # part's, and an AC figure from it would be meaningless
        swinging = oscillating(record, share=1 - TAIL / final["time"])
        if swinging:
            node, swing, hertz = swinging
            fail(f"the circuit still oscillates at the end of {name}: {node} swings"
                 f" {swing * 1e3:.0f} mV peak to peak at {hertz / 1e6:.1f} MHz")

        # Every node gets a nodeset; a second set leaves out the nodes still moving
        # at the end (such as the keeper's slow reference), for the fallback
        end = final["time"]
        earlier = min(record, key=lambda point: abs(point["time"] - (end - TAIL)))
        nodes = [node for node in final if node.startswith("v(") and "#" not in node]
        if not nodes:
            fail("the transient gave no node voltages")
        settled = [node for node in nodes if abs(final[node] - earlier[node]) <= SETTLED_VOLTS]
        if len(settled) < len(nodes):
            print(f"acbench: {len(nodes) - len(settled)} nodes still moving at the end of"
                  f" {name}", file=sys.stderr)
        return NodeSets("".join(f".nodeset {node}={final[node]:.9g}\n" for node in nodes),
                        "".join(f".nodeset {node}={final[node]:.9g}\n" for node in settled))

    def step_to(self, circuit, nodesets, changes, name):
        """Settle the circuit after some pins step from their levels in `circuit`

        The transient starts from the operating point that `nodesets` give (the one
        the analyses of `circuit` start from), steps each pin of `changes` (a .param
        name and its new level, 0 or 1) at STEP_AT, and runs STEP_RUN, which is cheaper
        than a whole power-up; its end gives the nodesets of the stepped circuit. If
        that transient fails from both sets of nodesets, the stepped circuit is
        powered up from zero instead.
        """
        held = without_saves(held_supplies(circuit))
        for pin, level in changes.items():
            pattern = rf"^(V\S+\s+\S+\s+0\s+dc\s+\{{dcop\*{pin}\*vdd_logic\}})\s*$"
            held, count = re.subn(
                pattern, rf"\1 pwl(0 {{{pin}*vdd_logic}} {STEP_AT} {{{pin}*vdd_logic}}"
                         rf" {STEP_AT}+1n {{{level}*vdd_logic}})", held, flags=re.M | re.I)
            if count != 1:
                fail(f"no single source of pin {pin} in the deck")
        control = (f".option klu rshunt={SHUNT_OHM:g}\n.control\nset num_threads=1\n"
                   f"set filetype=ascii\noptran {OP_NEWTON}\n{STEP_RUN}\nwrite {name}.raw\n.endc\n")
        # The starting point is solved as the analyses solve it: from every node's
        # nodeset, then from the settled nodes only
        for lines in (nodesets.every, nodesets.settled):
            if run_ngspice(self.start + lines + held + control + self.after, self.folder,
                           name, quiet=True) is not None:
                return self.end_state(read_ascii_raw(self.folder / f"{name}.raw"), name)
            print(f"acbench: {name} failed, retrying", file=sys.stderr)
        print(f"acbench: {name} failed again, powering up from zero", file=sys.stderr)
        return self.power_up(self.with_params(**changes, text=circuit), name=f"ramp_{name}")

    def analyse(self, circuit, nodesets, name="bench", control=None):
        """Run the deck's own analyses from the powered-up state and return the log

        The operating point is first a plain Newton solve from every node's nodeset,
        with gmin and source stepping off, so that a miss fails in seconds. Then the
        same with the settled nodes only. Then source stepping alone, and then gmin
        stepping alone, look for the operating point in a deck of their own, because
        inside the deck's own analyses each ac or noise line would step again; where
        neither finds one the bench fails, and where one does, the analyses step the
        same way from the nodesets (a Newton solve from the stepped solution fails,
        because the devices' inner nodes take no nodeset).
        """
        control = self.control if control is None else control
        held = held_supplies(circuit)
        shunt = f".option rshunt={SHUNT_OHM:g}\n"
        for lines in (nodesets.every, nodesets.settled):
            deck = (self.start + lines + held + shunt
                    + f".control\noptran {OP_NEWTON}\n{control}.endc\n" + self.after)
            log = run_ngspice(deck, self.folder, name, quiet=True)
            if log is not None:
                return log
            print(f"acbench: {name}: operating point failed with 'optran {OP_NEWTON}',"
                  " retrying", file=sys.stderr)

        # Fast notch sample 20 of the clean-clone run of commit 9eeb3a5 found its operating
        # point by source stepping after both kinds of gmin stepping had failed, which
        # took 151 s, and a Newton solve from that solution failed again
        for ladder in (OP_SOURCE, OP_GMIN):
            deck = (self.start + nodesets.every + held + shunt
                    + f".control\noptran {ladder}\nop\n.endc\n" + self.after)
            stepped = run_ngspice(deck, self.folder, f"{name}_op", quiet=True)
            if stepped is not None and not re.search(r"operating point (could not|failed)",
                                                     stepped, re.I):
                print(f"acbench: {name}: operating point found with 'optran {ladder}',"
                      " stepping in the analyses", file=sys.stderr)
                deck = (self.start + nodesets.every + held + shunt
                        + f".control\noptran {ladder}\n{control}.endc\n" + self.after)
                return run_ngspice(deck, self.folder, name)
            print(f"acbench: {name}: no operating point with 'optran {ladder}'", file=sys.stderr)
        fail(f"{name}: no operating point under source or gmin stepping either,"
             f" see {self.folder / (name + '_op.log')}")

    def measure(self, command, figures=()):
        environment = dict(os.environ, PYTHONPATH=str(self.root))
        for line in figures:
            name, value = (part.strip() for part in line.split("=", 1))
            environment[f"ACBENCH_{name.upper()}"] = value
        command = [str(self.root / part) if part.endswith((".py", ".sh")) else part
                   for part in command]
        result = subprocess.run(command, cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            fail("the measurement failed")
        return result.stdout


def main():
    if len(sys.argv) < 2:
        fail("usage: acbench.py DECK [POST COMMAND ...]")
    bench = Bench(sys.argv[1])
    nodesets = bench.power_up(bench.before)
    log = bench.analyse(bench.before, nodesets)
    figures = [line for line in log.splitlines() if FIGURE.match(line)]
    if bench.iin_dc is not None:
        figures.append(f"iin_dc_ua = {bench.iin_dc * 1e6:.4g}")
    if bench.iout_dc is not None:
        figures.append(f"iout_dc_ua = {bench.iout_dc * 1e6:.4g}")
    sys.stdout.write("".join(line + "\n" for line in figures))

    # Measure what the deck wrote, with its figures as ACBENCH_NAME
    if len(sys.argv) > 2:
        sys.stdout.write(bench.measure(sys.argv[2:], figures))


if __name__ == "__main__":
    main()
