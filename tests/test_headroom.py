"""Headroom bench device rules"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import headroom  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "headroom_stacks.spice"


def reversed_bodies(text):
    """Reverse the device lines inside each subcircuit"""
    out, body = [], []
    for line in text.splitlines():
        if line.lower().startswith("x") and not line.startswith("+"):
            body.append(line)
            continue
        out += body[::-1]
        body = []
        out.append(line)
    return "\n".join(out + body[::-1])


def rules(text):
    print(f"classifying {len(text.splitlines())} lines")
    checked, left_out, _, _, _ = headroom.classify(headroom.load_devices([text]))
    names = {device["path"].split(".")[-1]: "judged" for device in checked}
    for rule, devices in left_out.items():
        names.update({device["path"].split(".")[-1]: rule for device in devices})
    return names


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_stacks_classified(order):
    text = CASE.read_text()
    if order == "reversed":
        text = reversed_bodies(text)
    names = rules(text)

    # Resistor-like devices
    for name in ("xmk1", "xmk2", "xmk3", "xmr1"):
        assert names[name] == "resistor (gate on the rail that turns it on)", name
    assert names["xma"] == "resistor (inner slice of a series stack with one gate)"

    # Devices that must be saturated
    for name in ("xmb", "xmn", "xmc", "xme", "xmf"):
        assert names[name] == "judged", name

    # Diodes and switches
    assert names["xmd1"] == names["xmpb"] == "diode-connected (drain on gate)"
    assert names["xms"] == "switch (gate on a level shifter output)"


def test_stack_gate_must_match():
    text = CASE.read_text().replace("XMB out pb m", "XMB out nb m")
    assert rules(text)["xma"] == "judged"


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuits\nXM1 a b c d sg13_hv_nmos w=1u l=1u\n",
    ".subckt motbiq vdd vss iin\nXM1 iin vdd vss vss sg13_hv_nmos w=1u l=1u\n.ends\n",
    ".subckt motbiq vdd vdd_logic vss iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0\n"
    "+ trim5 trim4 trim3 trim2 trim1 trim0\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(SystemExit):
        headroom.load_devices([text])
