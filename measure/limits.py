"""Rows of a sign-off configuration"""

import tomllib
from pathlib import Path


def read_rows(config):
    """Return the [[spec]] rows of a configuration and of the file it includes

    An include is a path from the project's root, as signoff reads it.
    """
    data = tomllib.loads(Path(config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    return rows


def bound_text(row):
    """Return a row's bounds in words, or "reported" for a row with none"""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"
