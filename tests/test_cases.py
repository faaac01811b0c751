"""The committed start-up cases of the design review, and damaged ngspice outputs."""

import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run_case(tmp_path, measure, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return measure("startup", folder, "--ramp-end", "0")


def test_stuck_core_reads_run_length(tmp_path, measure):
    status, figures, _, _ = run_case(tmp_path, measure, "startup_stuck")
    assert status == 0
    assert figures["startup_600_us"] == pytest.approx(300.0, abs=0.5)
    assert figures["startup_600_us"] > 100.0
    assert figures["startup_1000_us"] == pytest.approx(20.0, abs=1.0)


def test_late_settling_reads_last_entry(tmp_path, measure):
    status, figures, _, _ = run_case(tmp_path, measure, "startup_late")
    assert status == 0
    assert figures["startup_600_us"] == pytest.approx(150.0, abs=1.0)


@pytest.mark.parametrize("name", ["startup_truncated", "startup_empty", "startup_garbled"])
def test_damaged_output_fails(tmp_path, measure, name):
    status, figures, _, _ = run_case(tmp_path, measure, name)
    assert status != 0
    assert figures == {}
