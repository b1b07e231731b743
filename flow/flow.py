#!/usr/bin/env python3
"""Decoder through the stock OpenROAD flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DERATE = 0.05
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?[0-9.]+(?:e-?\d+)?)"


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def last_count(text, pattern, what):
    """Return the last integer that pattern captures in a log, and refuse a log without one"""
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line for {what}")
    return int(found[-1])


def arrival(report):
    """Return the data arrival time of the one path in a report_checks report"""
    # The summary repeats the arrival with a minus sign
    found = [float(value) for value in
             re.findall(rf"^\s*{NUMBER}\s+data arrival time\s*$", report, re.M)]
    if sorted(found) != sorted([-value for value in found]) or len(found) != 2:
        raise FlowError(f"no single path in the report (arrival times {found})")
    return max(found)


def worst_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single worst {kind} slack in the timing log")
    return float(found[0])


def run(command, log, environment=None):
    say(f"running {' '.join(str(part) for part in command[:3])}, log {log}")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = folder / "orfs"
    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow in {flow_home}")
        work.mkdir(parents=True, exist_ok=True)

        # Run the stock flow from synthesis to the final GDS, one thread for each tool
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
             f"WORK_HOME={work}", f"MOTBIQ_ROOT={ROOT}", "NUM_CORES=1"], folder / "make.log")
        results = work / "results" / PLATFORM / "motbiq_ctrl" / "base"
        logs = work / "logs" / PLATFORM / "motbiq_ctrl" / "base"
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        # Check the routed gates against the decoder's tables in the logic testbench
        checked = run([sys.executable, str(ROOT / "tb/logic/logic.py"), "--verilog",
                       str(results / "6_final.v")], folder / "routed_logic.log",
                      {"SIGNOFF_DIR": str(folder / "routed_logic")})
        if not re.search(r"^failures = 0$", checked, re.M) or \
                not re.search(r"^unknown_outputs = 0$", checked, re.M):
            raise FlowError(f"the routed netlist fails the logic testbench, see {folder / 'routed_logic.log'}")

        # Count what the router left
        route = (logs / "5_2_route.log").read_text(errors="replace")
        violations = last_count(route, r"Number of violations = (\d+)\.", "the router's violations")

        # Time each corner on its own, with the routed parasitics
        figures = {}
        for corner, liberty in CORNERS.items():
            report = folder / f"timing_{corner}"
            text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/timing.tcl")],
                       folder / f"timing_{corner}.log",
                       {"FLOW_RESULTS": str(results), "FLOW_DERATE": str(DERATE),
                        "FLOW_LIBERTY": str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                        "FLOW_REPORT": str(report)})
            slack = min(worst_slack(text, "max"), worst_slack(text, "min"))
            figures[f"slack_{corner}_ns"] = slack
            violations += last_count(text, r"Found (\d+) net violations", "the antenna check's nets")
            violations += last_count(text, r"Found (\d+) pin violations", "the antenna check's pins")

            # Read the derate back from the worst path, with and without it
            plain = arrival(Path(f"{report}_plain.rpt").read_text())
            derated = arrival(Path(f"{report}_max.rpt").read_text())
            if plain <= 0:
                raise FlowError(f"the worst path at {corner} arrives at {plain} ns")
            figures[f"derate_{corner}_pct"] = 100 * (derated / plain - 1)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {violations}")
    print(f"derate_pct = {min(figures['derate_slow_pct'], figures['derate_fast_pct']):.2f}")


if __name__ == "__main__":
    main()
