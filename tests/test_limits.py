"""Rows of a sign-off configuration"""

import os

import pytest

from measure.limits import bound_text, read_rows


def write_configs(tmp_path, include=True):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "locked"\nfigure = "a.b"\nmin = 25\nunit = "dB"\n')
    head = 'include = "limits.toml"\n' if include else ""
    (tmp_path / "own.toml").write_text(
        head + '[[spec]]\nname = "own"\nfigure = "c.d"\nmin = -1\nmax = 1.5\n'
        '[[spec]]\nname = "told"\nfigure = "e.f"\n')


def test_include_followed(tmp_path, monkeypatch):
    write_configs(tmp_path)
    monkeypatch.chdir(tmp_path)
    print("reading own.toml with its include")
    names = [row["name"] for row in read_rows("own.toml")]
    assert names == ["own", "told", "locked"]


def test_without_include(tmp_path, monkeypatch):
    write_configs(tmp_path, include=False)
    monkeypatch.chdir(tmp_path)
    assert [row["name"] for row in read_rows("own.toml")] == ["own", "told"]


def test_missing_include_fails(tmp_path, monkeypatch):
    write_configs(tmp_path)
    os.remove(tmp_path / "limits.toml")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FileNotFoundError):
        read_rows("own.toml")


def test_garbled_config_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(ValueError):
        read_rows(tmp_path / "bad.toml")


@pytest.mark.parametrize("row, text", [
    ({"min": 25}, "at least 25"),
    ({"max": 1.5}, "at most 1.5"),
    ({"min": -1, "max": 1}, "at least -1, at most 1"),
    ({"max": 1, "min": -1}, "at least -1, at most 1"),
    ({}, "reported"),
])
def test_bound_text(row, text):
    assert bound_text(row) == text
