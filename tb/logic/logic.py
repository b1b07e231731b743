#!/usr/bin/env python3
"""Decoder logic bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = 1 << 13
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "rtl"))
from spice_netlist import SUPPLY as SUPPLIES, bit_name, read_pin_orders  # noqa: E402
TOP = "motbiq_ctrl"
PORTS = [("input", "pd", 1), ("input", "fsel", 3), ("input", "qsel", 3), ("input", "trim", 6),
         ("output", "en", 1), ("output", "tr", 6), ("output", "q", 3), ("output", "w1", 2),
         ("output", "w2", 2), ("output", "w3", 1)]
TESTS = {
    "motbiq_ctrl_tb": ("codes", "unknown_codes", "failures"),
    "motbiq_ctrl_reset_tb": ("unknown_outputs", "nonzero_outputs"),
}


class BenchError(Exception):
    pass


def say(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def spice_to_verilog(netlist, cells):
    """Return a structural Verilog module of the decoder's SPICE subcircuit

    netlist holds the decoder's .subckt, and cells is the path of the kit's
    stdcell subcircuits, whose pin orders name the Verilog pins. The bit names
    follow rtl/spice_netlist.py, which wrote the SPICE ports.
    """
    match = re.search(rf"^\.subckt\s+{TOP}\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no .subckt {TOP} in the netlist")
    ports = match.group(1).split()
    wanted = list(SUPPLIES.values()) + [bit_name(name, index, width)
                                        for _, name, width in PORTS
                                        for index in reversed(range(width))]
    if sorted(ports) != sorted(wanted):
        raise BenchError(f"the subcircuit's ports {' '.join(ports)} are not the decoder's")
    orders = read_pin_orders(cells)

    lines = [f"module {TOP} ({', '.join(name for _, name, _ in PORTS)});"]
    for direction, name, width in PORTS:
        lines.append(f"  {direction} {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    nets = set()
    body = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x"):
            raise BenchError(f"unexpected line in {TOP}: {line.strip()}")
        label, connections, kind = fields[0], fields[1:-1], fields[-1]
        if kind not in orders:
            raise BenchError(f"{kind} is not a kit stdcell")
        if len(connections) != len(orders[kind]):
            raise BenchError(f"{label} connects {len(connections)} pins of {kind}'s {len(orders[kind])}")
        pins = []
        for pin, net in zip(orders[kind], connections):
            if pin in SUPPLIES:
                if net != SUPPLIES[pin]:
                    raise BenchError(f"{label} has {pin} on {net}")
                continue
            nets.add(net)
            pins.append(f".{pin}({net})")
        body.append(f"  {kind} {label} ({', '.join(pins)});")
    lines += [f"  wire {net};" for net in sorted(nets)]

    # Join the bit nets to the vector ports
    for direction, name, width in PORTS:
        for index in range(width):
            bit = bit_name(name, index, width)
            port = f"{name}[{index}]" if width > 1 else name
            if bit == port:
                continue
            lines.append(f"  assign {bit} = {port};" if direction == "input"
                         else f"  assign {port} = {bit};")
    return "\n".join(lines + body + ["endmodule", ""])


def read_figures(text, names):
    """Return the named integer figures of a simulation log; refuse a log that lacks one"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)} in the simulation log")
    return {name: found[name] for name in names}


def simulate(top, netlist, cells, folder):
    """Compile one testbench with the gate netlist in Icarus and return its log"""
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    command = ["iverilog", "-g2012", "-I", str(HERE), "-o", str(image), "-s", top,
               str(HERE / f"{top}.sv"), str(netlist), str(cells)]
    say(f"compiling {top}")
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}, see {compile_log}")
    say(f"running {top}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = folder / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="run the decoder's testbenches in Icarus")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    parser.add_argument("--spice", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding the decoder's subcircuit (default $SIGNOFF_NETLIST)")
    parser.add_argument("--verilog", type=Path, help="simulate this Verilog decoder instead")
    parser.add_argument("--cells", type=Path, default=kit / "verilog/sg13g2_stdcell.v")
    parser.add_argument("--cells-spice", type=Path, default=kit / "spice/sg13g2_stdcell.spice")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.verilog is None:
            if arguments.spice is None:
                raise BenchError("no netlist: give --spice or set SIGNOFF_NETLIST")
            for path in (arguments.spice, arguments.cells_spice):
                if not path.is_file():
                    raise BenchError(f"missing {path}")
            arguments.netlist = folder / f"{TOP}_gates.v"
            arguments.netlist.write_text(spice_to_verilog(arguments.spice.read_text(),
                                                          arguments.cells_spice))
            say(f"wrote {arguments.netlist} from {arguments.spice}")
        else:
            arguments.netlist = arguments.verilog
        for path in (arguments.netlist, arguments.cells):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        figures = {}
        for top, names in TESTS.items():
            figures.update(read_figures(simulate(top, arguments.netlist, arguments.cells, folder),
                                        names))
        if figures["codes"] != CODES:
            raise BenchError(f"the testbench checked {figures['codes']} codes, not {CODES}")
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
