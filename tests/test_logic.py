"""Decoder logic bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "logic"))
import logic  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


KIT_SPICE = CELLS.parents[1] / "spice/sg13g2_stdcell.spice"
GATES = ROOT / "build/rtl/motbiq_ctrl.spice"


def run_bench(tmp_path, source):
    print(f"running the logic bench on {source.name}")
    flag = "--spice" if source.suffix == ".spice" else "--verilog"
    return subprocess.run([sys.executable, str(ROOT / "tb/logic/logic.py"), flag, str(source),
                           "--cells", str(CELLS)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def gates():
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing: run make rtl")
    return GATES.read_text()


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_rtl_passes(tmp_path):
    result = run_bench(tmp_path, ROOT / "rtl/motbiq_ctrl.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"codes": "8192", "unknown_codes": "0", "failures": "0",
                                      "unknown_outputs": "0", "nonzero_outputs": "0"}


def test_gate_netlist_passes(tmp_path):
    result = run_bench(tmp_path, GATES)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == "0"


def test_swapped_gate_inputs_counted(tmp_path):
    # Swap the two inputs of the nor2b that gates trim0
    text = gates()
    line = next(l for l in text.splitlines() if l.split()[1:2] == ["tr0"])
    kind = line.split()[-1]
    assert kind == "sg13g2_nor2b_1", line
    label, output, first, second = line.split()[:4]
    swapped = line.replace(f" {first} {second} ", f" {second} {first} ")
    source = tmp_path / "swapped.spice"
    source.write_text(text.replace(line, swapped))
    result = run_bench(tmp_path, source)
    assert result.returncode == 0, result.stderr
    # tr0 becomes pd and not trim0 in place of trim0 and not pd: they differ where exactly one is 1
    assert figures(result.stdout)["failures"] == str(2 * 2048)


def test_swapped_codes_counted(tmp_path):
    # BP and BR differ in w3 alone: 2 codes x 8 Q settings x 64 trim codes
    text = (ROOT / "rtl/motbiq_ctrl.sv").read_text()
    text = text.replace("3'b010:", "3'b0XX:").replace("3'b011:", "3'b010:").replace("3'b0XX:", "3'b011:")
    source = tmp_path / "swapped.sv"
    source.write_text(text)
    result = run_bench(tmp_path, source)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == "1024"


def test_pd_ignored_leaves_unknown(tmp_path):
    # An en that follows trim[0] in place of pd is unknown in the reset test
    text = (ROOT / "rtl/motbiq_ctrl.sv").read_text().replace("assign en = ~pd;", "assign en = trim[0];")
    source = tmp_path / "en_from_trim.sv"
    source.write_text(text)
    result = run_bench(tmp_path, source)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == "1"
    assert int(found["failures"]) > 0


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.v")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_broken_netlist_fails(tmp_path):
    source = tmp_path / "broken.v"
    source.write_text("module motbiq_ctrl(input pd;\n")
    result = run_bench(tmp_path, source)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


@pytest.mark.parametrize("change, message", [
    (("vdd_logic vss sg13g2_inv_1", "vss vdd_logic sg13g2_inv_1"), "has VDD on vss"),
    (("sg13g2_or2_1", "sg13g2_or9_1"), "not a kit stdcell"),
    (("w3\n", "w4\n"), "not the decoder's"),
    ((".subckt motbiq_ctrl", ".subckt motbiq_other"), "no .subckt motbiq_ctrl"),
])
def test_wrong_spice_fails(change, message):
    text = gates()
    assert change[0] in text
    with pytest.raises(logic.BenchError, match=message):
        logic.spice_to_verilog(text.replace(change[0], change[1], 1), KIT_SPICE)


@pytest.mark.parametrize("text", [
    "codes = 8192\nfailures = 0\n",
    "codes = 8192\nunknown_codes = 0\nfailures = 0\nfailures = 0\n",
    "codes = 8192\nunknown_codes = 0\nfailures = zero\n",
    "",
])
def test_incomplete_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_figures(text, ("codes", "unknown_codes", "failures"))


def test_log_read():
    text = "logic: pd=0 ...\ncodes = 8192\nunknown_codes = 3\nfailures = 12\n"
    assert logic.read_figures(text, ("codes", "unknown_codes", "failures")) == \
        {"codes": 8192, "unknown_codes": 3, "failures": 12}
