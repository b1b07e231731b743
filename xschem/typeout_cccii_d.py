#!/usr/bin/env python3
"""Type out the damping conveyor cccii_d.sch

The cell repeats its sink and z-copy npn13G2 many times, so it is written by
this script rather than drawn. Run it from the project root.
"""

from pathlib import Path

SINK_UNITS = 16
PMOS = "l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X"
FEED_PMOS = "l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X"


def switch(width, kind="pmos"):
    return f"l=0.5u w={width} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X"

# terminal offsets of the kit symbols
PINS = {
    "npn13G2": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "sg13_hv_pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),
    "sg13_hv_nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def title(self, x, y, text, size=0.5):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0 {size} {size} {{}}")

    def pin(self, y, net):
        self.lines.append(f"C {{devices/iopin.sym}} -400 {y} 0 0 {{name=p{net} lab={net}}}")

    def device(self, kind, x, y, name, nets, params):
        self.lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} {params}}}")
        for (dx, dy), net in zip(PINS[kind], nets):
            self.label(x + dx, y + dy, net)

    def npn(self, x, y, name, c, b, e):
        self.device("npn13G2", x, y, name, (c, b, e, "vss"), "model=npn13G2 spiceprefix=X Nx=1")

    def pmos(self, x, y, name, d, g, s, params=PMOS):
        self.device("sg13_hv_pmos", x, y, name, (d, g, s, "vdd"), params)

    def nmos(self, x, y, name, d, g, s, params):
        self.device("sg13_hv_nmos", x, y, name, (d, g, s, "vss"), params)

    def resistor(self, x, y, name, plus, minus, size):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                          f"{{name={name} {size} model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def mim(self, x, y, name, plus, minus, size):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim {size} spiceprefix=X m=1}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)


def main():
    sheet = Sheet()
    for index, net in enumerate(("vdd", "vss", "en", "enb", "ib", "y", "x", "z")):
        sheet.pin(40 * index, net)

    # bias stack and sinks
    sheet.title(-60, -100, "Bias stack and sinks")
    sheet.title(-60, -60, "Q7 repeats as often as Q4, so that I2 I4 = IB^2 holds with 16 sink units", 0.2)
    for unit in range(SINK_UNITS):
        sheet.npn(-120 * (unit + 1), 0, f"Q7_{unit + 1}", "ib", "ib", "v1")
    sheet.npn(0, 120, "Q8", "v1", "v1", "vss")
    sheet.npn(200, 0, "QS1", "a", "v1", "vss")
    sheet.npn(200, 120, "QS2", "a", "v1", "vss")
    sheet.npn(400, 0, "QS3", "vcn", "v1", "vss")
    sheet.pmos(400, -200, "MPB", "pb", "gb", "vdd")
    sheet.pmos(400, -100, "MPC", "vcn", "vcn", "pb")
    sheet.pmos(600, -200, "MPB2", "b", "gb", "vdd")
    sheet.title(340, -20, "MPC stacks the z cascode's gate bias on the b bias branch, so that QS3 serves both", 0.2)

    # input follower and level restore
    sheet.title(560, -100, "Input follower and level restore")
    sheet.npn(600, 120, "QY", "cq", "y", "a")
    sheet.npn(600, 0, "QLY", "cy", "cy", "cq")
    sheet.pmos(800, -200, "MPY", "cy", "gy", "vdd")
    sheet.npn(800, 0, "QD2", "b", "b", "d")
    sheet.npn(800, 120, "QD1", "d", "d", "a")

    # class-AB x port
    sheet.title(1000, -100, "Class-AB x port")
    sheet.npn(1000, 0, "Q2", "c2", "b", "x")
    sheet.pmos(1000, -200, "MP2", "c2", "g2", "vdd")
    sheet.title(960, 200, "Sink units share one base line so that x and z copy the same drive", 0.2)
    for unit in range(SINK_UNITS):
        sheet.npn(1000 + 120 * unit, 280, f"Q4_{unit + 1}", "x", "ub", "vss")
    sheet.resistor(900, 400, "RB", "u", "ub", "w=10e-6 l=1e-6")

    # sink generation
    sheet.title(1400, -100, "Sink generation")
    sheet.pmos(1400, -200, "MP2A", "d5", "g2", "vdd")
    sheet.npn(1400, 0, "Q5", "d5", "d5", "vss")
    sheet.npn(1600, 120, "Q9", "u", "d5", "vss")
    sheet.npn(1600, 0, "Q6", "c6", "ib", "u")
    sheet.pmos(1600, -200, "MP6", "c6", "g6", "vdd")

    # z output
    sheet.title(1800, -100, "z output")
    sheet.pmos(1800, -200, "MP2Z", "zc", "g2", "vdd")
    sheet.pmos(1800, -60, "MZC", "z", "vcn", "zc")
    sheet.title(1740, -20, "cascode holds MP2Z at the diode's VSD", 0.2)
    for unit in range(SINK_UNITS):
        sheet.npn(1000 + 120 * unit, 480, f"Q4Z_{unit + 1}", "z", "u", "vss")

    # feed-forward copy
    sheet.title(2140, -300, "Feed-forward copy")
    sheet.pmos(2200, -200, "MP2F", "df", "g2", "vdd", FEED_PMOS)
    sheet.npn(2200, -100, "QF", "df", "df", "vss")
    sheet.mim(2400, -60, "CZ", "df", "dz", "w=14.6e-6 l=14.6e-6")
    sheet.resistor(2400, 60, "RZ", "dz", "z", "w=1e-6 l=19e-6")
    sheet.title(2340, 0, "CZ feeds the I2 copy forward into z to cancel the lag of MP2Z behind I2.", 0.2)
    sheet.title(2340, 20, "Both scale with 1/I2, so it holds at every Q setting.", 0.2)
    sheet.title(2340, 40, "The copy has its own diode QF because z reached the sinks' base line u through d5 and closed", 0.2)
    sheet.title(2340, 60, "a loop that swung at 10 to 16 MHz after power-up in some mismatch samples.", 0.2)
    sheet.title(2340, 80, "MP2F is half of MP2A, to load g2 less. QF's diode resistance then adds to RZ.", 0.2)

    # power-down
    sheet.title(0, -700, "Power-down")
    sheet.title(0, -660, "Each PMOS diode's gate parts from its drain, the gate goes to vdd and the collector below "
                "is pulled down. MPC needs no switch, because MPB above it is off.", 0.2)
    sheet.title(0, -620, "Narrower switches let the collectors run to the rail while the gates lag at release, "
                "and the wake-up transient then stopped with a too small time step.", 0.2)
    switches = (("B", "gb", "pb", "vcn", "vss", "4u"), ("Y", "gy", "cy", "cy", "y", "4u"),
                ("2", "g2", "c2", "c2", "x", "10u"), ("6", "g6", "c6", "c6", "vss", "4u"))
    for index, (diode, gate, drain, collector, low, width) in enumerate(switches):
        x = 240 * index
        sheet.pmos(x, -560, f"MS{diode}", drain, "enb", gate, switch(width))
        sheet.pmos(x, -460, f"MU{diode}", gate, "en", "vdd", switch("1u"))
        sheet.nmos(x, -360, f"MN{diode}", collector, "enb", low, switch("1u", "nmos"))

    path = Path("xschem/cccii_d.sch")
    path.write_text("\n".join(sheet.lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
