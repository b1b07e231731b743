#!/usr/bin/env python3
"""Loop stability bench

Opens the PTAT core loop, each conveyor's class-AB loop and each reference's
follower loop, all biased by the IP's own PTAT core and bias mirror, by double
injection (Middlebrook) across a resistor already in the loop: one AC run with a series current across the resistor, one with a shunt
current into its first node. The return ratio T is formed from both, and the
margins are measured from T.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from acbench import Bench, fail  # noqa: E402

# Loops: name, the break's driven node, its other node, the replica of its resistor
LOOPS = [
    ("ptat", "xptat.ga", "xptat.gab", "rcalg"),
    ("cccii1", "xc1.u", "xc1.ub", "rcalb"),
    ("xref1", "xr1.outm", "x1", "rcalb"),
    ("cccii2", "xc2.u", "xc2.ub", "rcalb"),
    ("xref2", "xr2.outm", "x2", "rcalb"),
    ("cccii3", "xc3.u", "xc3.ub", "rcalb"),
]

# CCCII3 again at Q setting 7, where IB3 is IB/7
LOOPS_Q7 = [("cccii3_q7", "xc3.u", "xc3.ub", "rcalb")]

SWEEP = "ac dec 20 1k 10g"


def injections(loops):
    lines = []
    for name, node, other, _ in loops:
        lines.append(f"I{name}_series {node} {other} dc 0 ac 0")
        lines.append(f"I{name}_shunt 0 {node} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def control(loops):
    # The shunt run counts the return current from the driven side into the break,
    # so Ti is (1 - forward)/forward; with the opposite sign T is wrong wherever the
    # gate or base side draws current.
    lines = ["set num_threads=1"]
    for name, node, other, replica in loops:
        lines += [
            f"alter i{name}_series acmag = 1",
            SWEEP,
            f"let tv = -v({node})/(v({node}) + v({replica}))",
            'set tv = "{$curplot}.tv"',
            f"alter i{name}_series acmag = 0",
            f"alter i{name}_shunt acmag = 1",
            SWEEP,
            f"let forward = (v({node}) - v({other}))/v({replica})",
            "let ti = (1 - forward)/forward",
            "let t = ($tv*ti - 1)/($tv + ti + 2)",
            f"alter i{name}_shunt acmag = 0",
            f"wrdata loop_{name}.txt t",
        ]
    return "\n".join(lines) + "\n"


def run(bench, circuit, loops, name):
    circuit = circuit + injections(loops)
    nodesets = bench.power_up(circuit, name=f"ramp_{name}")
    bench.analyse(circuit, nodesets, name=name, control=control(loops))
    margins = {}
    for loop, *_ in loops:
        text = bench.measure(["python3", "-m", "measure", "loop", f"loop_{loop}.txt",
                              "--name", loop])
        sys.stdout.write(text)
        margins[loop] = float(re.search(rf"^{loop}_margin_deg = (\S+)$", text, re.M).group(1))
        print(f"stability: {loop} margin {margins[loop]:.1f} deg", file=sys.stderr, flush=True)
    return margins


def main():
    bench = Bench("tb/stability.sp")
    margins = run(bench, bench.before, LOOPS, "q2")
    margins.update(run(bench, bench.with_params(q2=1, q1=1, q0=1), LOOPS_Q7, "q7"))
    worst = min(margins, key=margins.get)
    print(f"stability: smallest margin in the {worst} loop", file=sys.stderr)
    print(f"phase_margin_deg = {margins[worst]:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        fail("usage: stability.py")
    main()
