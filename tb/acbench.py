#!/usr/bin/env python3
"""Two-pass AC bench runner

The whole IP has no operating point that ngspice's DC solver finds from zero:
npn13G2 self-heating gives NaN at zero current, and the two integrator nodes
are held only by the filter's loop. So the bench first powers the circuit up
in a transient (every supply of the deck carries a PWL ramp beside its DC
value), takes every node voltage at the end as a .nodeset, and then runs the
deck's own .control section (op, ac, noise) from there.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RAMP_STEP = "5n"
RAMP_STOP = "4u"


def fail(message):
    print(f"acbench: error: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"acbench: running {path.name}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        fail(f"{name}: ngspice failed, see {log}")
    return text


def read_ascii_raw(path):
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
        if not fields:
            continue
        numbers.append(float(fields[-1]))
    points = len(numbers) // count
    if points < 2:
        fail(f"{path}: the transient holds no points")
    last = numbers[(points - 1) * count:points * count]
    return dict(zip(names, last))


def split_deck(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.M | re.S | re.I)
    if not match:
        fail("the deck has no .control section")
    return text[:match.start()], match.group(1), text[match.end():]


def main():
    if len(sys.argv) < 2:
        fail("usage: acbench.py DECK [POST COMMAND ...]")
    deck_path = Path(sys.argv[1])
    post = sys.argv[2:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    root = Path.cwd()

    # Inline the deck's includes from the project root
    text = deck_path.read_text()
    def inline(match):
        target = root / match.group(1).strip('"')
        if not target.exists():
            fail(f"missing include {target}")
        return target.read_text()
    text = re.sub(r"^\.include\s+(\S+)\s*$", inline, text, flags=re.M | re.I)
    title, body = text.split("\n", 1)
    before, control, after = split_deck(body)
    start = f"{title}\n{header}\n{cells}\n"

    # Power up in a transient
    ramp = (f".control\nset num_threads=1\nset filetype=ascii\n"
            f"tran {RAMP_STEP} {RAMP_STOP}\nwrite ramp.raw\n.endc\n")
    run_ngspice(start + before + ramp + after, folder, "ramp")
    final = read_ascii_raw(folder / "ramp.raw")
    nodesets = [f".nodeset {name}={value:.9g}" for name, value in final.items()
                if name.startswith("v(") and "#" not in name]
    if not nodesets:
        fail("the transient gave no node voltages")

    # Run the deck's own analyses from the powered-up state
    own = f".control\n{control}.endc\n"
    log = run_ngspice(start + "\n".join(nodesets) + "\n" + before + own + after, folder, "bench")
    sys.stdout.write("".join(l + "\n" for l in log.splitlines()
                             if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$", l)))

    # Measure what the deck wrote
    if post:
        environment = dict(os.environ, PYTHONPATH=str(root))
        result = subprocess.run(post, cwd=folder, env=environment)
        if result.returncode != 0:
            fail("the measurement failed")


if __name__ == "__main__":
    main()
