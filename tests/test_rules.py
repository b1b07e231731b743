"""Own layout rule tests"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
FIGURE = re.compile(r"^([a-z_]+) = ([0-9]+)$", re.MULTILINE)

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Writes boxes in um into a GDS, top cell "top", optional child cell "leaf"
WRITER = """
import json, sys
import klayout.db as db
boxes, leaf_boxes, path = json.loads(sys.argv[1]), json.loads(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
def draw(cell, items):
    for layer, datatype, left, bottom, right, top_edge in items:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
draw(top, boxes)
if leaf_boxes:
    leaf = layout.create_cell("leaf")
    draw(leaf, leaf_boxes)
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(0, 200))))
top.shapes(layout.layer(8, 0)).insert(db.DText("vss", 0, 0))
layout.write(path)
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not shutil.which(exe):
        pytest.fail("PYTHON_EXE is not set to a Python with the klayout module")
    found = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {found.stderr.strip()}")
    return exe


def write_case(name, boxes, leaf_boxes=()):
    CASES.mkdir(exist_ok=True)
    path = CASES / f"rules_{name}.gds"
    items = [[*layer, *box] for layer, box in boxes]
    leaf_items = [[*layer, *box] for layer, box in leaf_boxes]
    subprocess.run([python_exe(), "-c", WRITER, json.dumps(items), json.dumps(leaf_items), str(path)],
                   check=True)
    return path


def run_rules(path, cell="top"):
    return subprocess.run([python_exe(), str(SCRIPT), str(path), cell], capture_output=True, text=True)


def counts(name, boxes, leaf_boxes=()):
    result = run_rules(write_case(name, boxes, leaf_boxes))
    assert result.returncode == 0, result.stderr
    figures = dict((key, int(value)) for key, value in FIGURE.findall(result.stdout))
    assert set(figures) == {"lu_b_violations", "wide_space_violations"}, result.stdout
    return figures["lu_b_violations"], figures["wide_space_violations"]


# Latch-up cases

def tie(left, bottom, contact=True):
    shapes = [(ACTIV, (left, bottom, left + 2, bottom + 2)), (PSD, (left - 0.2, bottom - 0.2, left + 2.2, bottom + 2.2))]
    if contact:
        shapes.append((CONT, (left + 0.9, bottom + 0.9, left + 1.06, bottom + 1.06)))
    return shapes


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (NSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_distance(far_edge, expected):
    # N+ runs from 10 um to far_edge beyond the tie's right side
    boxes = tie(0, 0) + nplus(2 + 10, 0.5, 2 + far_edge, 1.5)
    assert counts(f"lu_distance_{far_edge}", boxes) == (expected, 0)


@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_distance_vertical(far_edge, expected):
    boxes = tie(0, 0) + nplus(0.5, 2 + 10, 1.5, 2 + far_edge)
    assert counts(f"lu_vertical_{far_edge}", boxes) == (expected, 0)


def test_latchup_diagonal():
    # Corner to corner 19.8 um on the diagonal passes, 20.2 um fails
    step_near = 19.8 / 2 ** 0.5
    step_far = 20.2 / 2 ** 0.5
    near = tie(0, 0) + nplus(2 + step_near - 1, 2 + step_near - 1, 2 + step_near, 2 + step_near)
    far = tie(0, 0) + nplus(2 + step_far - 1, 2 + step_far - 1, 2 + step_far, 2 + step_far)
    assert counts("lu_diagonal_near", near) == (0, 0)
    assert counts("lu_diagonal_far", far) == (1, 0)


def test_latchup_two_areas():
    boxes = tie(0, 0) + nplus(30, 0, 32, 2) + nplus(-32, 0, -30, 2) + nplus(5, 0, 7, 2)
    assert counts("lu_two", boxes) == (2, 0)


def test_latchup_well_and_ties():
    # N+ in an NWell is out of scope, an uncontacted or well-bound P+ is no tie
    in_well = tie(0, 0) + nplus(40, 0, 42, 2) + [(NWELL, (38, -2, 44, 4))]
    uncontacted = tie(0, 0, contact=False) + nplus(5, 0, 7, 2)
    tie_in_well = tie(0, 0) + nplus(5, 0, 7, 2) + [(NWELL, (-2, -2, 4, 4))]
    assert counts("lu_in_well", in_well) == (0, 0)
    assert counts("lu_uncontacted", uncontacted) == (1, 0)
    assert counts("lu_tie_in_well", tie_in_well) == (1, 0)


def test_latchup_in_subcell():
    assert counts("lu_subcell", tie(0, 0), nplus(25, 0, 27, 2)) == (1, 0)


# Wide-line spacing cases

def pair(layer, width, space, run, neighbour_width=0.2, neighbour_run=None):
    """A wide line of width x run beside a longer neighbour, space apart."""
    neighbour_run = neighbour_run if neighbour_run is not None else run + 4
    wide = (0, 0, width, run)
    neighbour = (width + space, -2, width + space + neighbour_width, neighbour_run - 2)
    return [(METAL[layer], wide), (METAL[layer], neighbour)]


SPACING_CASES = [
    # Metal1: 0.22 um beside lines wider than 0.3 um, run above 1 um
    ("m1_space_under", "Metal1", 0.5, 0.21, 5, 1),
    ("m1_space_over", "Metal1", 0.5, 0.23, 5, 0),
    ("m1_width_under", "Metal1", 0.29, 0.2, 5, 0),
    ("m1_width_over", "Metal1", 0.31, 0.2, 5, 1),
    ("m1_run_under", "Metal1", 0.5, 0.2, 0.95, 0),
    ("m1_run_over", "Metal1", 0.5, 0.2, 1.05, 1),
    # Metal1: 0.6 um beside lines wider than 10 um, run above 10 um
    ("m1_wide_space_under", "Metal1", 10.5, 0.55, 20, 1),
    ("m1_wide_space_over", "Metal1", 10.5, 0.65, 20, 0),
    ("m1_wide_width_under", "Metal1", 9.9, 0.5, 20, 0),
    ("m1_wide_width_over", "Metal1", 10.1, 0.5, 20, 1),
    ("m1_wide_run_under", "Metal1", 10.5, 0.5, 9.9, 0),
    ("m1_wide_run_over", "Metal1", 10.5, 0.5, 10.1, 1),
    # Metal2: 0.24 um beside lines wider than 0.39 um, run above 1 um
    ("m2_space_under", "Metal2", 0.5, 0.23, 5, 1),
    ("m2_space_over", "Metal2", 0.5, 0.25, 5, 0),
    ("m2_width_under", "Metal2", 0.38, 0.22, 5, 0),
    ("m2_width_over", "Metal2", 0.40, 0.22, 5, 1),
    ("m2_run_under", "Metal2", 0.5, 0.22, 0.95, 0),
    ("m2_run_over", "Metal2", 0.5, 0.22, 1.05, 1),
    # Metal2: 0.6 um beside lines wider than 10 um, run above 10 um
    ("m2_wide_space_under", "Metal2", 10.5, 0.55, 20, 1),
    ("m2_wide_space_over", "Metal2", 10.5, 0.65, 20, 0),
    ("m2_wide_width_under", "Metal2", 9.9, 0.5, 20, 0),
    ("m2_wide_width_over", "Metal2", 10.1, 0.5, 20, 1),
    ("m2_wide_run_under", "Metal2", 10.5, 0.5, 9.9, 0),
    ("m2_wide_run_over", "Metal2", 10.5, 0.5, 10.1, 1),
    # Metal3 to Metal5 share the Metal2 limits
    ("m3_space_under", "Metal3", 0.5, 0.23, 5, 1),
    ("m3_space_over", "Metal3", 0.5, 0.25, 5, 0),
    ("m4_space_under", "Metal4", 0.5, 0.23, 5, 1),
    ("m4_space_over", "Metal4", 0.5, 0.25, 5, 0),
    ("m5_space_under", "Metal5", 0.5, 0.23, 5, 1),
    ("m5_space_over", "Metal5", 0.5, 0.25, 5, 0),
    ("m5_wide_space_under", "Metal5", 10.5, 0.55, 20, 1),
    ("m5_wide_space_over", "Metal5", 10.5, 0.65, 20, 0),
    # TopMetal2: 5 um beside lines wider than 5 um, run above 50 um
    ("tm2_space_under", "TopMetal2", 6, 4.9, 60, 1),
    ("tm2_space_over", "TopMetal2", 6, 5.1, 60, 0),
    ("tm2_width_under", "TopMetal2", 4.9, 4, 60, 0),
    ("tm2_width_over", "TopMetal2", 5.1, 4, 60, 1),
    ("tm2_run_under", "TopMetal2", 6, 4, 49, 0),
    ("tm2_run_over", "TopMetal2", 6, 4, 51, 1),
]


@pytest.mark.parametrize("name, layer, width, space, run, expected", SPACING_CASES,
                         ids=[case[0] for case in SPACING_CASES])
def test_wide_spacing(name, layer, width, space, run, expected):
    neighbour_width = 2 if layer == "TopMetal2" else 0.2
    boxes = pair(layer, width, space, run, neighbour_width)
    assert counts(name, boxes) == (0, expected)


def test_wide_spacing_two_gaps():
    # A wide Metal1 line with a narrow neighbour too close on each side
    boxes = [(METAL["Metal1"], (0, 0, 0.5, 5)),
             (METAL["Metal1"], (0.7, -1, 0.9, 6)),
             (METAL["Metal1"], (-0.4, -1, -0.2, 6))]
    assert counts("space_two_gaps", boxes) == (0, 2)


def test_wide_spacing_one_gap_once():
    # Two wide lines, and a gap that breaks both Metal1 limits, each count once
    both_wide = [(METAL["Metal1"], (0, 0, 0.5, 5)), (METAL["Metal1"], (0.7, 0, 1.2, 5))]
    both_rules = pair("Metal1", 10.5, 0.2, 20)
    assert counts("space_both_wide", both_wide) == (0, 1)
    assert counts("space_both_rules", both_rules) == (0, 1)


def test_wide_spacing_layers_apart():
    # Lines on different metals never face each other
    boxes = [(METAL["Metal1"], (0, 0, 0.5, 5)), (METAL["Metal2"], (0.6, 0, 0.8, 5))]
    assert counts("space_layers_apart", boxes) == (0, 0)


def test_both_rules_in_subcell():
    leaf = tie(0, 0) + nplus(25, 0, 27, 2) + pair("Metal3", 0.5, 0.2, 5)
    assert counts("both_subcell", [], leaf) == (1, 1)


# Unreadable input

def test_missing_file():
    result = run_rules(CASES / "rules_missing.gds")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_wrong_cell():
    path = write_case("wrong_cell", pair("Metal1", 0.5, 0.21, 5))
    result = run_rules(path, "capbank")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_garbled_file():
    CASES.mkdir(exist_ok=True)
    path = CASES / "rules_garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_wide_spacing_own_shape():
    # A bent wide line and a narrow stub of the same net make no gap
    boxes = [(METAL["Metal2"], (0, 0, 2, 20)), (METAL["Metal2"], (0, 18, 20, 20)),
             (METAL["Metal2"], (2, 5, 6, 5.2)), (METAL["Metal2"], (2, 8, 6, 8.2))]
    assert counts("space_own_shape", boxes) == (0, 0)


# Ports of the extracted netlist

def write_netlist(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / f"rules_{name}.spice"
    path.write_text(text)
    return path


def test_netlist_ports_labelled():
    layout = write_case("ports", pair("Metal1", 0.5, 0.3, 5))
    netlist = write_netlist("ports", "* bank\n.subckt top\n+ vss\nC1 vss 0 1p\n.ends\n")
    result = subprocess.run([python_exe(), str(SCRIPT), str(layout), "top", "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout


@pytest.mark.parametrize("name, text", [
    ("port_unlabelled", ".subckt top vss n1\n.ends\n"),
    ("other_cell", ".subckt capbank vss\n.ends\n"),
])
def test_netlist_ports_wrong(name, text):
    layout = write_case(name, pair("Metal1", 0.5, 0.3, 5))
    netlist = write_netlist(name, text)
    result = subprocess.run([python_exe(), str(SCRIPT), str(layout), "top", "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_netlist_missing():
    layout = write_case("netlist_missing", pair("Metal1", 0.5, 0.3, 5))
    result = subprocess.run([python_exe(), str(SCRIPT), str(layout), "top", "--netlist",
                             str(CASES / "rules_missing.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout
