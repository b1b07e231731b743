"""Drawn xschem sheets for the typed-out cells"""

from pathlib import Path

# terminal offsets of the kit symbols, unflipped
PINS = {
    "npn13G2": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap_cmim": {"p": (0, -30), "m": (0, 30)},
}

NPN = "model=npn13G2 spiceprefix=X Nx=1"
PMOS = "l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X"


def mos(width, kind="pmos", length="0.5u", fingers=1):
    return f"l={length} w={width} ng={fingers} m=1 model=sg13_hv_{kind} spiceprefix=X"


def on_segment(point, segment):
    (x, y), (x1, y1, x2, y2) = point, segment
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


class Sheet:
    """A cell drawn with wires, where only the nets in labelled connect by name"""

    def __init__(self, cell, ports, labelled, script, port_column=(-400, 0)):
        self.cell = cell
        self.ports = {net: None for net in ports}
        self.port_column = port_column
        self.labelled = set(labelled)
        self.script = script
        self.items = []
        self.wires = []
        self.pins = []
        self.names = []
        self.count = 0

    # drawing
    def title(self, x, y, text, size=0.5):
        self.items.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def note(self, x, y, text):
        self.title(x, y, text, 0.2)

    def port(self, net, x, y, flip=False):
        self.ports[net] = (x, y, flip)

    def port_places(self):
        column, top = self.port_column
        for index, (net, place) in enumerate(self.ports.items()):
            yield (net,) + (place if place else (column, top + 40 * index, False))

    def label(self, net, x, y, flip=False):
        self.count += 1
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{self.count} lab={net}}}")
        self.names.append((net, (x, y)))

    def name(self, net, x, y):
        self.count += 1
        self.items.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")
        self.names.append((net, (x, y)))

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.cell}: slanted wire on {net} at {x1},{y1}")
            self.wires.append((net, (x1, y1, x2, y2)))

    def device(self, kind, name, x, y, params, flip=False, **nets):
        self.items.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 {int(flip)} {{name={name} {params}}}")
        pins = {}
        for pin, (dx, dy) in PINS[kind].items():
            point = (x - dx if flip else x + dx, y + dy)
            pins[pin] = point
            net = nets[pin]
            self.pins.append((f"{name}.{pin}", net, point))
            if net in self.labelled and net not in nets.get("wired", ()):
                self.label(net, *point, flip=(dx > 0) != flip)
        return pins

    def npn(self, name, x, y, c, b, e, flip=False, wired=()):
        return self.device("npn13G2", name, x, y, NPN, flip, c=c, b=b, e=e, s="vss", wired=wired)

    def pmos(self, name, x, y, d, g, s, params=PMOS, flip=False, wired=()):
        return self.device("sg13_hv_pmos", name, x, y, params, flip, d=d, g=g, s=s, b="vdd", wired=wired)

    def nmos(self, name, x, y, d, g, s, params, flip=False, wired=()):
        return self.device("sg13_hv_nmos", name, x, y, params, flip, d=d, g=g, s=s, b="vss", wired=wired)

    def resistor(self, name, x, y, p, m, size):
        params = f"{size} model=rppd body=vss spiceprefix=X b=0 m=1"
        return self.device("rppd", name, x, y, params, p=p, m=m)

    def mim(self, name, x, y, p, m, size):
        return self.device("cap_cmim", name, x, y, f"model=cap_cmim {size} m=1 spiceprefix=X", p=p, m=m)

    # common figures
    def diode(self, pins, net):
        """Tie an npn's base up to its collector line"""
        (bx, by), (cx, cy) = pins["b"], pins["c"]
        self.wire(net, (bx, by), (bx, cy - 10), (cx, cy - 10))

    def switched_diode(self, suffix, x, y, drain, gate, switch="1u"):
        """PMOS diode MP with its power-down switches MU and MS on the left"""
        mp = self.pmos(f"MP{suffix}", x, y, drain, gate, "vdd", wired=(gate,))
        mu = self.pmos(f"MU{suffix}", x - 80, y - 60, gate, "en", "vdd", mos("1u"), wired=(gate,))
        ms = self.pmos(f"MS{suffix}", x - 80, y + 60, drain, "enb", gate, mos(switch), wired=(gate,))
        self.wire(gate, mu["d"], ms["s"])
        self.wire(gate, mp["g"], (x - 60, y))
        self.wire(drain, ms["d"], (x + 20, y + 90))
        return mp

    def pull_down(self, suffix, x, y, drain, low, tap):
        """Power-down pull MN of the collector line at x, placed right of the line"""
        mn = self.nmos(f"MN{suffix}", x + 120, y, drain, "enb", low, mos("1u", "nmos"), flip=True)
        self.wire(drain, mn["d"], (x + 100, tap), (x + 20, tap))
        return mn

    # checks and output
    def name_nets(self):
        """Name each drawn net without a label or port on its longest level segment"""
        named = {net for net, _ in self.names} | set(self.ports) | self.labelled
        for net in dict.fromkeys(net for net, _ in self.wires):
            if net in named:
                continue
            segments = [segment for wire_net, segment in self.wires if wire_net == net]
            x1, y1, x2, y2 = max(segments, key=lambda s: (s[1] == s[3], abs(s[2] - s[0]) + abs(s[3] - s[1])))
            steps = max(abs(x2 - x1), abs(y2 - y1)) // 10
            for step in sorted(range(1, steps), key=lambda step: abs(2 * step - steps)):
                point = (x1 + (x2 - x1) * step // steps, y1 + (y2 - y1) * step // steps)
                if not any(on_segment(point, segment) for other, segment in self.wires if other != net):
                    self.name(net, *point)
                    break

    def check(self):
        """Join pins and wires where they touch, as xschem does, and compare with the intended nets"""
        names = self.names + [(net, (x, y)) for net, x, y, _ in self.port_places()]
        points = [(index, f"wire {net}", net, end) for index, (net, segment) in enumerate(self.wires)
                  for end in (segment[:2], segment[2:])]
        points += [(len(self.wires) + index, name, net, point) for index, (name, net, point) in enumerate(self.pins)]
        points += [(len(self.wires) + len(self.pins) + index, "label", net, point)
                   for index, (net, point) in enumerate(names)]
        parent = list(range(len(self.wires) + len(self.pins) + len(names)))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        # join by touch
        for node, what, net, point in points:
            for other, (wire_net, segment) in enumerate(self.wires):
                if on_segment(point, segment):
                    if wire_net != net:
                        raise ValueError(f"{self.cell}: {what} ({net}) touches a {wire_net} wire at {point}")
                    parent[root(node)] = root(other)
            for other, _, other_net, other_point in points:
                if point == other_point:
                    if net != other_net:
                        raise ValueError(f"{self.cell}: {what} ({net}) meets {other_net} at {point}")
                    parent[root(node)] = root(other)

        # every group named, every drawn net in one piece
        groups = {}
        for node, what, net, point in points:
            groups.setdefault(root(node), [net, False, what])[1] |= what == "label"
        for net, named, what in groups.values():
            if not named:
                raise ValueError(f"{self.cell}: {what} on {net} has no label or wire to one")
        drawn = [net for net, _, _ in groups.values() if net not in self.labelled]
        for net in set(drawn):
            if drawn.count(net) > 1:
                raise ValueError(f"{self.cell}: {net} is drawn in {drawn.count(net)} pieces")
        return len(groups)

    def write(self, folder):
        left = min([x for _, (x, _, _, _) in self.wires] + [x for _, x, _, _ in self.port_places()])
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{Generated by xschem/{self.script}. Edit the script and run it again.}} {left} -760 0 0 0.4 0.4 {{}}"]
        for net, x, y, flip in self.port_places():
            lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 {int(flip)} {{name=p{net} lab={net}}}")
        lines += self.items
        lines += [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for net, (x1, y1, x2, y2) in self.wires]
        path = Path(folder) / f"{self.cell}.sch"
        path.write_text("\n".join(lines) + "\n")
        return path
