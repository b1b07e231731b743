#!/usr/bin/env python3
"""Type out the damping conveyor cccii_d"""

import sys
from pathlib import Path

from sheet import Sheet, mos
from typeout_cccii import BASE, BUS, LS, PY, R1, R2, R3, UB, follower, sink_generation, x_port

SINK_UNITS = 16
LABELLED = ("vdd", "vss", "en", "enb", "ib", "v1", "gb", "vcn")
ARRAY = 460
ZARRAY = 700


def bias(sheet):
    # repeat Q7 as often as the sinks
    sheet.title(-60, -680, "Bias stack and sinks")
    sheet.note(-1960, R1 - 220, "Q7 repeats as often as Q4, so that I2 I4 = IB^2 holds with 16 sink units")
    for unit in range(SINK_UNITS):
        x = -120 * (unit + 1)
        q7 = sheet.npn(f"Q7_{unit + 1}", x, R1, "ib", "ib", "v1", wired=("ib", "v1"))
        sheet.diode(q7, "ib")
        sheet.wire("ib", q7["c"], (x + 20, R1 - 80))
        sheet.wire("v1", q7["e"], (x + 20, 0))
    sheet.wire("ib", (-20 - 120 * SINK_UNITS, R1 - 80), (-100, R1 - 80))
    sheet.label("ib", -20 - 120 * SINK_UNITS, R1 - 80)

    # close the stack with Q8
    q8 = sheet.npn("Q8", 0, R2, "v1", "v1", "vss", wired=("v1",))
    sheet.wire("v1", (20 - 120 * SINK_UNITS, 0), (20, 0), q8["c"])
    sheet.diode(q8, "v1")
    sheet.wire("v1", q8["b"], (-60, R2))
    sheet.label("v1", -60, R2)

    # stack the cascode bias on the bias branch
    mpb = sheet.switched_diode("B", 300, PY, "pb", "gb", "4u")
    sheet.label("gb", 260, PY)
    mpc = sheet.pmos("MPC", 300, LS - 20, "vcn", "vcn", "pb", wired=("vcn",))
    sheet.wire("pb", mpb["d"], mpc["s"])
    sheet.wire("vcn", mpc["g"], (280, LS + 20), (320, LS + 20))
    qs3 = sheet.npn("QS3", 300, R3, "vcn", "v1", "vss", wired=("vcn",))
    sheet.wire("vcn", mpc["d"], qs3["c"])
    sheet.pull_down("B", 300, LS + 80, "vcn", "vss", LS + 40)
    sheet.wire("vcn", (320, R2), (360, R2))
    sheet.label("vcn", 360, R2, flip=True)
    sheet.note(340, R1 + 40, "MPC stacks the z cascode's gate bias on the b bias branch, so that QS3 serves both")


def sinks(sheet, q2):
    # repeat the sink and z sink units
    sheet.note(1140, ARRAY - 100, "Sink units share one base line so that x and z copy the same drive")
    last = 1200 + 120 * (SINK_UNITS - 1)
    for unit in range(SINK_UNITS):
        x = 1180 + 120 * unit
        q4 = sheet.npn(f"Q4_{unit + 1}", x, ARRAY, "x", "ub", "vss")
        sheet.wire("x", q4["c"], (x + 20, ARRAY - 60))
        sheet.wire("ub", q4["b"], (x - 20, ARRAY + 50))
        q4z = sheet.npn(f"Q4Z_{unit + 1}", x, ZARRAY, "z", "u", "vss")
        sheet.wire("z", q4z["c"], (x + 20, ZARRAY - 60))
        sheet.wire("u", q4z["b"], (x - 20, ZARRAY + 50))
    sheet.wire("x", q2["e"], (1200, ARRAY - 60), (last, ARRAY - 60))
    sheet.wire("z", (1200, ZARRAY - 60), (last + 100, ZARRAY - 60))
    sheet.wire("ub", (1100, ARRAY + 50), (last - 40, ARRAY + 50))
    sheet.wire("u", (1060, ZARRAY + 50), (last - 40, ZARRAY + 50))

    # feed both base lines from u
    rb = sheet.resistor("RB", 1100, ARRAY, "u", "ub", "w=10e-6 l=1e-6")
    sheet.wire("u", (1520, UB), (1100, UB), rb["p"])
    sheet.wire("ub", rb["m"], (1100, ARRAY + 50))
    sheet.wire("u", (1100, BASE + 40), (1060, BASE + 40), (1060, ZARRAY + 50))


def z_output(sheet):
    sheet.title(1940, -680, "z output")
    mp2z = sheet.pmos("MP2Z", 2000, PY, "zc", "g2", "vdd")
    mzc = sheet.pmos("MZC", 2000, LS - 20, "z", "vcn", "zc")
    sheet.wire("g2", (1740, BUS), (1980, BUS), mp2z["g"])
    sheet.wire("zc", mp2z["d"], mzc["s"])
    sheet.wire("z", mzc["d"], (2020, 0), (3260, 0), (3260, ZARRAY - 60), (3100, ZARRAY - 60))
    sheet.port("z", 3360, 0)
    sheet.wire("z", (3260, 0), (3360, 0))
    sheet.note(2060, LS + 20, "cascode holds MP2Z at the diode's VSD")

    # feed the I2 copy forward into z
    sheet.title(2180, -680, "Feed-forward copy")
    mp2f = sheet.pmos("MP2F", 2240, PY, "df", "g2", "vdd", mos("5u"))
    qf = sheet.npn("QF", 2240, R1 - 60, "df", "df", "vss")
    sheet.wire("g2", (1980, BUS), (2220, BUS), mp2f["g"])
    sheet.wire("df", mp2f["d"], qf["c"])
    sheet.diode(qf, "df")
    cz = sheet.mim("CZ", 2400, LS - 20, "df", "dz", "w=14.6e-6 l=14.6e-6")
    rz = sheet.resistor("RZ", 2400, R1 - 40, "dz", "z", "w=1e-6 l=19e-6")
    sheet.wire("df", (2260, PY + 90), (2400, PY + 90), cz["p"])
    sheet.wire("dz", cz["m"], rz["p"])
    sheet.wire("z", rz["m"], (2400, 0))
    notes = ("CZ feeds the I2 copy forward into z to cancel the lag of MP2Z behind I2.",
             "Both scale with 1/I2, so it holds at every Q setting.",
             "The copy has its own diode QF because z reached the sinks' base line u through d5 and closed",
             "a loop that swung at 10 to 16 MHz after power-up in some mismatch samples.",
             "MP2F is half of MP2A, to load g2 less. QF's diode resistance then adds to RZ.")
    for index, text in enumerate(notes):
        sheet.note(2460, LS - 40 + 20 * index, text)


def power_down(sheet):
    sheet.title(-60, R3 + 200, "Power-down")
    sheet.note(-60, R3 + 240, "Each PMOS diode's gate parts from its drain (MS), the gate goes to vdd (MU) and the "
               "collector below is pulled down (MN). MPC needs no switch, because MPB above it is off.")
    sheet.note(-60, R3 + 270, "Narrower switches let the collectors run to the rail while the gates lag at release, "
               "and the wake-up transient then stopped with a too small time step.")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    sheet = Sheet("cccii_d", ("vdd", "vss", "en", "enb", "ib", "y", "x", "z"), LABELLED, Path(__file__).name,
                  port_column=(-400, 200))
    bias(sheet)
    follower(sheet, "y", "b", "Input follower and level restore", "4u")
    mp2, q2 = x_port(sheet, "10u")
    sinks(sheet, q2)
    sink_generation(sheet, mp2, "4u")
    z_output(sheet)
    power_down(sheet)
    sheet.name_nets()
    groups = sheet.check()
    print(f"wrote {sheet.write(folder)}, {groups} connected groups checked")


if __name__ == "__main__":
    main()
