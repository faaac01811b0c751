"""Loop gain, phase margin and unity-gain frequency."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import write_table

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = [10 ** (index / 20) for index in range(9 * 20 + 1)]


def two_pole(dc_gain, pole1, pole2):
    return lambda f: dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def analytic_margin(dc_gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(dc_gain, pole1, pole2)(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def write_loop(folder, name, gain, frequencies=FREQUENCIES, share=-0.3 + 0.1j, prefix=""):
    """Write both runs of a loop whose return ratio is gain(f).

    With a unit series source y = x + 1 and the reduced Tian formula
    T = (x - i) / (i - y), the voltage run needs y = i + 1 / (1 + T). The
    current into the load side falls as 1 / (1 + T), as in a real loop.
    """
    gains = [gain(f) for f in frequencies]
    currents = [share / (1 + value) for value in gains]
    driven_y = [current + 1 / (1 + value) for current, value in zip(currents, gains)]
    driven_x = [value - 1 for value in driven_y]
    headers = [f"v({prefix}{name}_x)", f"v({prefix}{name}_y)",
               f"i({'v.' + prefix if prefix else ''}vloop_{name})"]
    scale = ("frequency", frequencies)
    write_table(folder / f"loop_{name}_v.dat", scale,
                list(zip(headers, [driven_x, driven_y, [0j] * len(frequencies)])))
    node = [1e3 + 0j] * len(frequencies)
    write_table(folder / f"loop_{name}_i.dat", scale,
                list(zip(headers, [node, node, currents])))


# ideal loops simulated by ngspice

def deck_parameters():
    parameters = {}
    for line in (CASES / "loop_two_pole.sp").read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                parameters[key] = float(value)
    return parameters


def test_ngspice_two_pole_loops(tmp_path, measure):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "loop_two_pole.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "loop_two_pole.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    parameters = deck_parameters()
    dc_gain = parameters["gm1"] * parameters["r1"] * parameters["gm2"] \
        * parameters["r2"] * parameters["rl"] / (parameters["r2"] + parameters["rl"])
    pole1 = 1 / (2 * math.pi * parameters["r1"] * parameters["c1"])
    expected = {}
    for name in ("pm45", "pm76"):
        resistance = parameters["r2"] * parameters["rl"] / (parameters["r2"] + parameters["rl"])
        pole2 = 1 / (2 * math.pi * resistance * parameters[f"c2_{name}"])
        expected[name] = analytic_margin(dc_gain, pole1, pole2)
    assert expected["pm45"][0] == pytest.approx(45, abs=1)
    assert expected["pm76"][0] == pytest.approx(76, abs=1)

    for names in (["pm45", "pm76"], ["pm76", "pm45"]):
        status, figures, _, _ = measure("loop", tmp_path, *names)
        assert status == 0
        for name in names:
            assert figures[f"pm_{name}_deg"] == pytest.approx(expected[name][0], abs=1.0)
            assert figures[f"ugf_{name}_hz"] == pytest.approx(expected[name][1], rel=0.01)


# hand-made files

@pytest.mark.parametrize("pole2, prefix", [(7e5, ""), (4e6, "xref."), (2e5, "")])
def test_two_pole_reading(tmp_path, measure, pole2, prefix):
    write_loop(tmp_path, "core", two_pole(1000, 1e3, pole2), prefix=prefix)
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    margin, unity = analytic_margin(1000, 1e3, pole2)
    assert figures["pm_core_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_core_hz"] == pytest.approx(unity, rel=0.005)


def test_one_pole_reads_near_90(tmp_path, measure):
    write_loop(tmp_path, "buffer_600", lambda f: 1e4 / (1 + 1j * f / 100))
    status, figures, _, _ = measure("loop", tmp_path, "buffer_600")
    assert status == 0
    assert figures["pm_buffer_600_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["ugf_buffer_600_hz"] == pytest.approx(1e6, rel=0.005)


def test_phase_past_minus_180(tmp_path, measure):
    # three poles put the crossing beyond -180 deg, so the margin is negative
    write_loop(tmp_path, "core", lambda f: 1e3 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e4) ** 2)
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    assert figures["pm_core_deg"] < -30


@pytest.mark.parametrize("order", [["core", "buffer_600", "buffer_1000"],
                                   ["buffer_1000", "core", "buffer_600"]])
def test_each_loop_under_its_own_name(tmp_path, measure, order):
    poles = {"core": 2e5, "buffer_600": 1e6, "buffer_1000": 5e6}
    for name, pole2 in poles.items():
        write_loop(tmp_path, name, two_pole(1000, 1e3, pole2))
    status, figures, _, _ = measure("loop", tmp_path, *order)
    assert status == 0
    assert list(figures) == [f"{kind}_{name}_{unit}" for name in order
                             for kind, unit in (("pm", "deg"), ("ugf", "hz"), ("gm", "db"))]
    for name, pole2 in poles.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(analytic_margin(1000, 1e3, pole2)[0], abs=0.2)


def double_crossing(first_margin, second_margin):
    # |T| falls through 1 near 2.5 kHz, climbs back and falls through 1 again near 316 kHz
    knots = [(0.0, 2.0), (4.25, -0.5), (5.0, 0.5), (7.0, -1.5), (9.0, -3.5)]

    def gain(f):
        level = math.log10(f)
        for (x0, y0), (x1, y1) in zip(knots, knots[1:]):
            if x0 <= level <= x1:
                magnitude = 10 ** (y0 + (y1 - y0) * (level - x0) / (x1 - x0))
        if level < 3:
            phase = (first_margin - 180) * level / 3
        elif level < 4.6:
            phase = first_margin - 180
        else:
            phase = second_margin - 180
        return magnitude * cmath.exp(1j * math.radians(phase))
    return gain


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_first_crossing_is_used(tmp_path, measure, first, second):
    write_loop(tmp_path, "core", double_crossing(first, second))
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    assert figures["pm_core_deg"] == pytest.approx(first, abs=0.5)
    assert figures["ugf_core_hz"] == pytest.approx(10 ** (2.0 / (2.5 / 4.25)), rel=0.01)


@pytest.mark.parametrize("gain, message", [
    (two_pole(0.8, 1e3, 1e6), "not above 1"),
    (lambda f: 1e12 / (1 + 1j * f / 1e3), "stays above 1"),
    (lambda f: -1000 / (1 + 1j * f / 1e3), "not a negative feedback loop"),
])
def test_no_margin_to_measure(tmp_path, measure, gain, message):
    write_loop(tmp_path, "core", gain)
    status, figures, _, error = measure("loop", tmp_path, "core")
    assert status == 1
    assert figures == {}
    assert message in error


def test_bad_loop_gives_no_figure_for_good_one(tmp_path, measure):
    write_loop(tmp_path, "core", two_pole(1000, 1e3, 1e6))
    write_loop(tmp_path, "buffer_600", two_pole(0.5, 1e3, 1e6))
    for order in (["core", "buffer_600"], ["buffer_600", "core"]):
        status, figures, _, _ = measure("loop", tmp_path, *order)
        assert status == 1
        assert figures == {}


def test_swapped_runs(tmp_path, measure):
    write_loop(tmp_path, "core", two_pole(1000, 1e3, 1e6))
    voltage_run = (tmp_path / "loop_core_v.dat").read_text()
    (tmp_path / "loop_core_v.dat").write_text((tmp_path / "loop_core_i.dat").read_text())
    (tmp_path / "loop_core_i.dat").write_text(voltage_run)
    status, figures, _, error = measure("loop", tmp_path, "core")
    assert status == 1
    assert figures == {}
    assert "wrong run" in error


def test_reversed_series_source(tmp_path, measure):
    write_loop(tmp_path, "core", two_pole(1000, 1e3, 1e6))
    path = tmp_path / "loop_core_v.dat"
    # a reversed vloop keeps its headers and flips the sign of v(y) - v(x)
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[1:5] = fields[3:5] + fields[1:3]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    status, figures, _, error = measure("loop", tmp_path, "core")
    assert status == 1
    assert figures == {}
    assert "probe reversed" in error


def test_frequency_points_must_match(tmp_path, measure):
    write_loop(tmp_path, "core", two_pole(1000, 1e3, 1e6))
    voltage_run = (tmp_path / "loop_core_v.dat").read_text()
    write_loop(tmp_path, "core", two_pole(1000, 1e3, 1e6), frequencies=FREQUENCIES[:-20])
    (tmp_path / "loop_core_v.dat").write_text(voltage_run)
    status, figures, _, error = measure("loop", tmp_path, "core")
    assert status == 1
    assert "frequency points" in error


@pytest.mark.parametrize("name", ["Core", "core-1", "../core"])
def test_loop_names_checked(tmp_path, measure, name):
    status, figures, _, _ = measure("loop", tmp_path, name)
    assert status == 1
    assert figures == {}


# gain margin

def three_pole(dc_gain, pole1, pole2):
    return lambda f: dc_gain / (1 + 1j * f / pole1) / (1 + 1j * f / pole2) ** 2


def analytic_gain_margin(gain, low=1.0, high=1e9):
    # phase of the three-pole loop falls monotonically, so bisect for -180
    for _ in range(200):
        middle = math.sqrt(low * high)
        if math.degrees(cmath.phase(gain(middle))) < 0 and gain(middle).imag < 0:
            low = middle
        else:
            high = middle
    return -20 * math.log10(abs(gain(low)))


@pytest.mark.parametrize("pole2", [3e5, 1e5])
def test_three_pole_gain_margin(tmp_path, measure, pole2):
    gain = three_pole(100, 1e2, pole2)
    write_loop(tmp_path, "core", gain)
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    assert figures["gm_core_db"] == pytest.approx(analytic_gain_margin(gain), abs=0.2)


def levelled(floor):
    # a main loop of one pole plus an inner positive loop: T = wu / (j f) - P
    return lambda f: 1e5 / (1j * f + 1e5 / 1e4) - floor


@pytest.mark.parametrize("floor", [0.3, 0.6])
def test_inner_positive_loop_sets_gain_margin(tmp_path, measure, floor):
    write_loop(tmp_path, "core", levelled(floor))
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    assert figures["gm_core_db"] == pytest.approx(-20 * math.log10(floor), abs=0.3)


def two_dips(first_db, second_db):
    # phase passes -180 twice above unity, with |T| at first_db and then second_db
    crossings = [(5.0, first_db), (6.0, second_db)]

    def gain(f):
        level = math.log10(f)
        magnitude = 10 ** (3 - level)
        for centre, wanted in crossings:
            if abs(level - centre) < 0.25:
                magnitude = 10 ** (wanted / 20)
        phase = -90 - 120 * max(0.0, min(1.0, (level - 4.5) / 0.5))
        if level > 5.5:
            phase = -210 + 60 * min(1.0, (level - 5.5) / 0.25)
        if level > 5.75:
            phase = -150 - 60 * min(1.0, (level - 5.75) / 0.25)
        return magnitude * cmath.exp(1j * math.radians(phase))
    return gain


@pytest.mark.parametrize("first, second", [(-12.0, -20.0), (-20.0, -12.0)])
def test_smallest_gain_margin_is_kept(tmp_path, measure, first, second):
    write_loop(tmp_path, "core", two_dips(first, second))
    status, figures, _, _ = measure("loop", tmp_path, "core")
    assert status == 0
    assert figures["gm_core_db"] == pytest.approx(min(-first, -second), abs=0.5)
