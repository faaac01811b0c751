"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import re
from pathlib import Path

MIN_POINTS = 5
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(Exception):
    """A figure that can't be measured from the run folder."""


def header_pattern(vector):
    """Headers ngspice may write for `v(node)` or `i(source)`, inside a subcircuit too."""
    kind, name = vector[0], re.escape(vector[2:-1])
    if kind == "v":
        return rf"(v\()?(?:[\w.]+\.)?{name}(?(1)\))"
    return rf"i\((?:v\.)?(?:[\w.]+\.)?{name}\)"


def read_table(path, scale, vectors, complex_values=False):
    """Return the scale column and one list per vector.

    `vectors` names the vectors in column order, as `v(node)` or
    `i(source)`. Complex vectors come back as lists of complex numbers.
    """
    path = Path(path)
    name = path.name
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{name}: no such file in {path.parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{name}: can't read it ({error})") from None
    if not text.strip():
        raise MeasureError(f"{name}: file is empty")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{name}: truncated (last line is incomplete)")
    lines = text[:-1].split("\n")

    # header
    width = 2 if complex_values else 1
    columns = 1 + width * len(vectors)
    header = lines[0].split()
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{name}: no header line (set wr_vecnames before wrdata)")
    if header[0].lower() != scale:
        raise MeasureError(f"{name}: scale column is '{header[0]}', expected '{scale}'")
    if len(header) != columns:
        raise MeasureError(f"{name}: header has {len(header)} columns, expected {columns}")
    for index, vector in enumerate(vectors):
        titles = header[1 + width * index:1 + width * (index + 1)]
        pattern = header_pattern(vector)
        if any(not re.fullmatch(pattern, title, re.IGNORECASE) for title in titles) \
                or len(set(titles)) != 1:
            raise MeasureError(f"{name}: column '{titles[0]}' where '{vector}' was expected")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(f"{name} line {number}: {len(tokens)} columns, expected {columns}")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                    raise MeasureError(f"{name} line {number}: value '{token}' is not finite")
                raise MeasureError(f"{name} line {number}: can't parse '{token}'")
        values = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name} line {number}: value out of range")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{name}: {len(rows)} points, need at least {MIN_POINTS}")

    # scale must run upward
    scale_values = [row[0] for row in rows]
    for number, (before, after) in enumerate(zip(scale_values, scale_values[1:]), start=3):
        if after < before:
            raise MeasureError(f"{name} line {number}: {scale} goes backwards")
    if scale_values[-1] <= scale_values[0]:
        raise MeasureError(f"{name}: {scale} does not advance")

    data = []
    for index in range(len(vectors)):
        first = 1 + width * index
        if complex_values:
            data.append([complex(row[first], row[first + 1]) for row in rows])
        else:
            data.append([row[first] for row in rows])
    return scale_values, data
