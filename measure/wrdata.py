"""Reader for ngspice wrdata files"""

import math
import re

import numpy as np

NUMBER = re.compile(r"[-+]?\d\.(\d+)e[-+]\d+")


class MeasureError(Exception):
    """A figure that cannot be measured from the given record."""


def read_wrdata(path, vectors=1, complex_values=False, minimum_points=3):
    """Return (scale, values) from a file written by ngspice wrdata.

    ngspice 45 writes one line per point, and for every vector its own copy of
    the scale followed by the value (real) or by the real and imaginary parts
    (complex). values has one row per vector.
    """
    width = 3 if complex_values else 2
    fields = vectors * width
    kind = "complex" if complex_values else "real"

    # Read the text
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
        lines = text.splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Refuse a record cut off in its last line
    if lines and lines[-1].strip() and not text.endswith("\n"):
        raise MeasureError(f"{path}:{len(lines)}: last line has no end, the record is cut")

    # Parse every line
    digits = None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            if any(rest.strip() for rest in lines[number:]):
                raise MeasureError(f"{path}:{number}: blank line inside the data")
            break
        if len(words) != fields:
            raise MeasureError(
                f"{path}:{number}: {len(words)} fields, expected {fields}"
                f" for {vectors} {kind} vector(s)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        for word in words:
            match = NUMBER.fullmatch(word)
            if match is None:
                raise MeasureError(f"{path}:{number}: '{word}' is not in wrdata's number format")
            digits = len(match.group(1)) if digits is None else digits
            if len(match.group(1)) != digits:
                raise MeasureError(f"{path}:{number}: '{word}' has {len(match.group(1))}"
                                   f" mantissa digits, the record {digits}, so it is cut")
        if any(row[index * width] != row[0] for index in range(1, vectors)):
            raise MeasureError(f"{path}:{number}: scale columns differ")
        rows.append(row)

    # Check the record
    if not rows:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < minimum_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {minimum_points} needed")
    table = np.array(rows)
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 2
        raise MeasureError(f"{path}:{line}: scale decreases")

    # Split the vectors
    values = []
    for index in range(vectors):
        column = index * width + 1
        if complex_values:
            values.append(table[:, column] + 1j * table[:, column + 1])
        else:
            values.append(table[:, column])
    return scale, np.array(values)
