"""Crossings configuration writer"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "crossings" / "make_config.py"
SOURCE = ROOT / "signoff" / "motbiq.toml"
CORNERS = ROOT / "tb" / "crossings" / "corners.toml"


def write(tmp_path, source=SOURCE, corners=CORNERS):
    output = tmp_path / "crossings.toml"
    print(f"writing {output} from {source.name} and {corners.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--source", str(source),
                             "--corners", str(corners), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_same_cells_layouts_and_benches(tmp_path):
    result, output = write(tmp_path)
    assert result.returncode == 0, result.stderr
    source = tomllib.loads(SOURCE.read_text())
    written = tomllib.loads(output.read_text())
    assert written["library"] == source["library"]
    assert written["cell"] == source["cell"]
    assert written["bench"] == source["bench"]
    assert written["spec"] == source["spec"]
    assert written["include"] == source["include"]
    assert "fault" not in written
    names = [corner["name"] for corner in written["corner"]]
    assert names == ["slow_hot", "fast_cold", "fast_hot_low", "passives_high", "passives_low"]


def test_committed_copy_is_current(tmp_path):
    result, output = write(tmp_path)
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "tb" / "crossings" / "crossings.toml").read_text()
    assert output.read_text().split("\n", 3)[3] == committed.split("\n", 3)[3]


@pytest.mark.parametrize("text", ["", "[[corner]\nname = 1\n"])
def test_bad_corners_fail(tmp_path, text):
    corners = tmp_path / "corners.toml"
    corners.write_text(text)
    result, output = write(tmp_path, corners=corners)
    assert result.returncode != 0
    assert not output.exists()
