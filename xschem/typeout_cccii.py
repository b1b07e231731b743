#!/usr/bin/env python3
"""Type out cccii_p, cccii_n and xref"""

import sys
from pathlib import Path

from sheet import Sheet, mos

SCRIPT = Path(__file__).name
LABELLED = ("vdd", "vss", "en", "enb", "ib", "v1", "gb")

# rows
BUS = -540
PY = -400
LS = -220
R1 = -80
R2 = 60
UB = 140
R3 = 240
BASE = 300


# The conveyors and the reference share everything from the bias stack to the
# diode pair above the follower. The conveyors also share the x port and the
# sink generation, and differ only in their z stage. The damping conveyor's
# script takes the follower, the x port and the sink generation from here.
def front(sheet, source, top, title):
    # draw the bias stack
    sheet.title(-60, -680, "Bias stack and sinks")
    q7 = sheet.npn("Q7", 0, R1, "ib", "ib", "v1", wired=("ib", "v1"))
    q8 = sheet.npn("Q8", 0, R2, "v1", "v1", "vss", wired=("v1",))
    sheet.diode(q7, "ib")
    sheet.wire("ib", q7["c"], (20, R1 - 80))
    sheet.label("ib", 20, R1 - 80)
    sheet.wire("v1", q7["e"], q8["c"])
    sheet.diode(q8, "v1")
    sheet.wire("v1", q8["b"], (-60, R2))
    sheet.label("v1", -60, R2)

    # draw the bias branch
    mpb = sheet.switched_diode("B", 300, PY, "pb", "gb")
    sheet.label("gb", 260, PY)
    qlb = sheet.npn("QLB", 300, LS, "pb", "pb", "pq")
    sheet.diode(qlb, "pb")
    sheet.wire("pb", mpb["d"], qlb["c"])
    sheet.pull_down("B", 300, LS - 20, "pb", "vss", PY + 110)
    qs3 = sheet.npn("QS3", 300, R3, "pq", "v1", "vss")
    sheet.wire("pq", qlb["e"], qs3["c"])
    follower(sheet, source, top, title)
    sheet.note(-60, R3 + 140, "one Vbe between each PMOS diode and an npn with its emitter near vss "
               "holds VCE under 1.4 V at the fast corner")


def follower(sheet, source, top, title, switch="1u"):
    # draw the follower and its level restore
    sheet.title(480, -680, title)
    sheet.port(source, 440, R2, flip=True)
    mpy = sheet.switched_diode("Y", 640, PY, "cy", "gy", switch)
    qly = sheet.npn("QLY", 640, LS, "cy", "cy", "cq")
    sheet.diode(qly, "cy")
    sheet.wire("cy", mpy["d"], qly["c"])
    mny = sheet.nmos("MNY", 520, R1, "cy", "enb", source, mos("1u", "nmos"))
    sheet.wire("cy", mny["d"], (540, PY + 120), (660, PY + 120))
    qy = sheet.npn("QY", 640, R2, "cq", source, "a")
    sheet.wire(source, (440, R2), qy["b"])
    sheet.wire(source, mny["s"], (540, R2))
    sheet.wire("cq", qly["e"], qy["c"])
    qs1 = sheet.npn("QS1", 640, R3, "a", "v1", "vss")
    sheet.wire("a", qy["e"], qs1["c"])

    # stack the diodes up to the line top
    mpb2 = sheet.pmos("MPB2", 880, PY, top, "gb", "vdd")
    qd2 = sheet.npn("QD2", 880, R1, top, top, "d")
    qd1 = sheet.npn("QD1", 880, R2, "d", "d", "a")
    qs2 = sheet.npn("QS2", 880, R3, "a", "v1", "vss")
    sheet.wire(top, mpb2["d"], qd2["c"])
    sheet.diode(qd2, top)
    sheet.wire("d", qd2["e"], qd1["c"])
    sheet.diode(qd1, "d")
    sheet.wire("a", qd1["e"], qs2["c"])
    sheet.wire("a", (660, UB), (900, UB))


def x_port(sheet, switch):
    sheet.title(1060, -680, "Class-AB x port")
    mp2 = sheet.switched_diode("2", 1180, PY, "c2", "g2", switch)
    q2 = sheet.npn("Q2", 1180, -160, "c2", "b", "x")
    sheet.wire("b", (900, -160), q2["b"])
    sheet.wire("c2", mp2["d"], q2["c"])
    mn2 = sheet.nmos("MN2", 1320, -160, "c2", "enb", "x", mos("1u", "nmos"), flip=True)
    sheet.wire("c2", mn2["d"], (1300, -200), (1200, -200))
    sheet.wire("x", mn2["s"], (1300, -100), (1200, -100))
    sheet.port("x", 1080, 0, flip=True)
    sheet.wire("x", (1200, 0), (1080, 0))
    sheet.note(1240, PY + 40, "senses I2")
    sheet.note(1140, -120, "sourcing half")
    return mp2, q2


def sink_generation(sheet, mp2, switch="1u"):
    sheet.title(1420, -680, "Sink generation")
    mp6 = sheet.switched_diode("6", 1500, PY, "c6", "g6", switch)
    sheet.pull_down("6", 1500, LS - 20, "c6", "vss", PY + 110)
    q6 = sheet.npn("Q6", 1500, R1, "c6", "ib", "u")
    sheet.wire("c6", mp6["d"], q6["c"])
    q9 = sheet.npn("Q9", 1500, R3, "u", "d5", "vss")
    sheet.wire("u", q6["e"], (1520, UB))
    sheet.wire("u", q9["c"], (1520, UB))

    # mirror I2 into Q9
    mp2a = sheet.pmos("MP2A", 1760, PY, "d5", "g2", "vdd")
    q5 = sheet.npn("Q5", 1760, R3, "d5", "d5", "vss")
    sheet.wire("d5", mp2a["d"], q5["c"])
    sheet.diode(q5, "d5")
    sheet.wire("d5", q5["b"], (1740, BASE), (1480, BASE), q9["b"])
    sheet.wire("g2", mp2["g"], (1160, BUS), (1740, BUS), mp2a["g"])
    sheet.note(1440, R3 + 100, "Q9 sinks a copy of I2 from Q6")


def conveyor(cell):
    sheet = Sheet(cell, ("vdd", "vss", "en", "enb", "ib", "y", "x", "z"), LABELLED, SCRIPT)
    front(sheet, "y", "b", "Input follower and level restore")
    sheet.note(240, PY - 160, "every PMOS is 10u/0.5u: low VSG for headroom, small gates for speed")
    sheet.note(-60, R2 + 60, "two diodes put ib at 2 Vbe for Q6")
    sheet.note(600, R3 + 100, "QS1 and QS2 sink 2 IB, so QY and the diodes each get IB")
    sheet.note(600, R3 + 120, "two diodes up from the follower put b at y + Vbe")
    sheet.note(680, PY + 40, "diode load keeps QY under 1.5 V VCE at the fast corner")
    sheet.note(1560, PY + 40, "drops VCE of Q6 below 1.5 V")
    sheet.note(1440, -30, "u = 2 Vbe(IB) - Vbe(I2)")
    power_down(sheet, "cy is pulled to y and c2 to x, not to vss, because the keeper holds y or x near vref "
               "in power-down",
               "and a collector at vss would forward bias QY's base-collector junction "
               "or reverse bias Q2's emitter beyond 0.8 V",
               "the wide switches on the mirror gate lines keep their pole above 1 GHz")

    # draw the x port and its sinking half
    mp2, q2 = x_port(sheet, "4u")
    q4 = sheet.npn("Q4", 1220, R3, "x", "ub", "vss", flip=True)
    sheet.wire("x", q2["e"], q4["c"])
    rb = sheet.resistor("RB", 1280, UB + 50, "u", "ub", "w=10e-6 l=1e-6")
    sheet.wire("ub", rb["m"], (1280, R3), q4["b"])
    sheet.wire("u", rb["p"], (1280, UB), (1520, UB))
    sheet.note(1140, R3 + 100, "sinking half, I4 = IB^2/I2")
    sheet.note(1140, R3 + 120, "RB is the base line of Q4, the loop-break point of the stability bench")
    sink_generation(sheet, mp2)
    return sheet


def cccii_p():
    sheet = conveyor("cccii_p")
    sheet.title(1940, -680, "z+ output")
    mp2z = sheet.pmos("MP2Z", 2000, PY, "z", "g2", "vdd")
    q4z = sheet.npn("Q4Z", 2000, UB, "z", "u", "vss")
    sheet.wire("g2", (1740, BUS), (1980, BUS), mp2z["g"])
    sheet.wire("u", (1520, UB), q4z["b"])
    sheet.wire("z", mp2z["d"], q4z["c"])
    sheet.port("z", 2140, 0)
    sheet.wire("z", (2020, 0), (2140, 0))
    return sheet


def cccii_n():
    sheet = conveyor("cccii_n")
    sheet.title(1940, -680, "z- output through a turn-around")
    mp4 = sheet.switched_diode("4", 2060, PY, "p4", "g4", "4u")
    sheet.pull_down("4", 2060, LS - 20, "p4", "vss", PY + 110)
    ql4 = sheet.npn("QL4", 2060, LS, "p4", "p4", "p4q")
    sheet.diode(ql4, "p4")
    sheet.wire("p4", mp4["d"], ql4["c"])
    q4c = sheet.npn("Q4C", 2060, UB, "p4q", "u", "vss")
    sheet.wire("p4q", ql4["e"], q4c["c"])
    sheet.wire("u", (1520, UB), q4c["b"])

    # turn the I4 copy around into z
    mp4z = sheet.pmos("MP4Z", 2320, PY, "z", "g4", "vdd")
    q9z = sheet.npn("Q9Z", 2320, R3, "z", "d5", "vss")
    sheet.wire("g4", mp4["g"], (2040, BUS), (2300, BUS), mp4z["g"])
    sheet.wire("d5", (1740, BASE), (2300, BASE), q9z["b"])
    sheet.wire("z", mp4z["d"], q9z["c"])
    sheet.port("z", 2460, 0)
    sheet.wire("z", (2340, 0), (2460, 0))
    sheet.note(2260, R3 + 100, "Q9Z sinks the copy of I2")
    sheet.note(2380, PY + 40, "MP4Z sources the copy of I4")
    return sheet


def xref():
    sheet = Sheet("xref", ("vdd", "vss", "en", "enb", "ib", "vref", "out"), LABELLED, SCRIPT)
    front(sheet, "vref", "g", "Level shift")
    sheet.note(-60, R2 + 60, "same stack as the conveyor, so out tracks vref")
    power_down(sheet, "MSD parts the shunt drain from the output in power-down, so n and out can both "
               "be pulled to vss",
               "a switch on the shunt gate instead would load n and raise the output impedance")

    # draw the followers on one base line
    sheet.title(1140, -680, "Flipped follower")
    followers = [("Q1", "MPN"), ("Q1B", "MPN2"), ("Q1C", "MPN3")]
    for index, (npn, pmos) in enumerate(followers):
        x = 1180 + 140 * index
        mp = sheet.pmos(pmos, x, PY, "n", "gb", "vdd")
        q = sheet.npn(npn, x, -160, "n", "g", "out")
        sheet.wire("n", mp["d"], (x + 20, -300))
        sheet.wire("n", q["c"], (x + 20, -300))
        sheet.wire("out", q["e"], (x + 20, -40))
        if index:
            sheet.wire("g", (x - 20, -80), q["b"])
    sheet.wire("g", (900, -160), (1160, -160))
    sheet.wire("g", (1140, -160), (1140, -80), (1440, -80))
    sheet.note(1140, R1 + 100, "three units at 3 I keep the diodes' current density, so out sits at vref")

    # drive the shunt device from n
    mnn = sheet.nmos("MNN", 1580, -220, "n", "enb", "vss", mos("0.5u", "nmos"))
    sheet.wire("n", mnn["d"], (1600, -300))
    cn = sheet.mim("CN", 1660, -330, "gb", "n", "w=2.2e-6 l=2.2e-6")
    sheet.wire("n", (1200, -300), (1720, -300))
    m2 = sheet.pmos("M2", 1740, PY, "dm", "n", "vdd", mos("36u", length="0.4u", fingers=6))
    sheet.wire("n", (1720, -300), m2["g"])
    sheet.note(1640, PY - 120, "CN couples n into gb, so MPB2 takes back from g the charge that the followers' "
               "base-collector capacitance puts there")
    sheet.note(1800, PY - 20, "shunt device at the shortest hv length and wide, so its VSG leaves Q1 its VCE "
               "at the slow corner")

    # part the shunt drain from out in power-down
    msd = sheet.nmos("MSD", 1740, -200, "dm", "en", "outm", mos("8u", "nmos"))
    sheet.wire("dm", m2["d"], msd["d"])
    rd = sheet.resistor("RD", 1760, -110, "outm", "out", "w=10e-6 l=1e-6")
    sheet.wire("outm", msd["s"], rd["p"])
    sheet.wire("out", rd["m"], (1760, -40))
    sheet.note(1800, -110, "drain line of M2, the loop-break point of the stability bench")

    # sink out
    for index in range(6):
        x = 1180 + 140 * index
        qo = sheet.npn(f"QO{index + 1}", x, R2, "out", "v1", "vss")
        sheet.wire("out", (x + 20, -40), qo["c"])
    mno = sheet.nmos("MNO", 2020, R2, "out", "enb", "vss", mos("1u", "nmos"))
    sheet.wire("out", (2040, -40), mno["d"])
    sheet.wire("out", (1200, -40), (2160, -40))
    sheet.port("out", 2160, -40)
    sheet.note(1140, R2 + 60, "6 I sink: 3 I from Q1 and 3 I through M2, which covers the x port's 2 IB peak")
    return sheet


def power_down(sheet, *notes):
    sheet.title(-60, R3 + 200, "Power-down")
    notes = ("MS parts each PMOS diode's gate from its drain, MU lifts the gate to vdd "
             "and MN pulls the collector line down",) + notes
    for index, text in enumerate(notes):
        sheet.note(-60, R3 + 240 + 30 * index, text)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for build in (cccii_p, cccii_n, xref):
        sheet = build()
        sheet.name_nets()
        groups = sheet.check()
        print(f"wrote {sheet.write(folder)}, {groups} connected groups checked")


if __name__ == "__main__":
    main()
