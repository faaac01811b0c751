"""Shared helpers: writing wrdata-style tables and running the measure CLI."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def write_table(path, scale, columns):
    """Write a table the way ngspice's wrdata does with wr_singlescale and wr_vecnames.

    `columns` is a list of (header, values); complex values take two columns.
    """
    scale_name, scale_values = scale
    header = [scale_name]
    for name, values in columns:
        header += [name, name] if isinstance(values[0], complex) else [name]
    lines = [" " + " ".join(f"{title:<15}" for title in header)]
    for index, point in enumerate(scale_values):
        fields = [point]
        for _, values in columns:
            value = values[index]
            fields += [value.real, value.imag] if isinstance(value, complex) else [value]
        lines.append("".join(f"{field: .8e} " for field in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def sample(function, start, stop, step):
    count = round((stop - start) / step)
    times = [start + index * step for index in range(count + 1)]
    return times, [function(t) for t in times]


def run_measure(*arguments):
    """Run the CLI from the project root and return (status, figures, stdout, stderr)."""
    result = subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout line not in 'name = number' form: {line!r}"
        value = float(match.group(2))
        assert math.isfinite(value)
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = value
    if result.returncode != 0:
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.returncode, figures, result.stdout, result.stderr


@pytest.fixture
def measure():
    return run_measure
