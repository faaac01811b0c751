"""LU.b and wide-metal spacing on small drawn layouts with known answers."""

import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

LAYERS = {
    "Activ": (1, 0), "nSD:block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}
LINE = re.compile(r"([a-z0-9_]+) = (.+)")

# a clean LU.b corner far from everything else: tie, N+ 1 um away, and a well
BASE = [
    ("Activ", -100, -100, -99, -99), ("pSD", -100.5, -100.5, -98.5, -98.5),
    ("Activ", -98, -100, -97, -99),
    ("NWell", -90, -100, -85, -95),
]


def write_gds(path, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, left, bottom, right, upper in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def run_rules(*arguments):
    result = subprocess.run([sys.executable, "-m", "measure.rules", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.fullmatch(line)
        assert match, f"stdout line not in 'name = value' form: {line!r}"
        name, text = match.groups()
        assert name not in figures, f"{name} printed twice"
        try:
            figures[name] = float(text)
        except ValueError:
            figures[name] = text
    return result.returncode, figures, result.stderr


def measure(tmp_path, shapes, base=True):
    path = write_gds(tmp_path / "layout.gds", (BASE if base else []) + shapes)
    return run_rules(path)


def tie(left, bottom, right, top):
    return [("Activ", left, bottom, right, top), ("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


def nplus(left, bottom, right, top):
    return [("Activ", left, bottom, right, top)]


WELL = [("NWell", 200, 200, 205, 205)]


# LU.b

@pytest.mark.parametrize("far_end, status", [(20.0, 0), (22.0, 1)])
def test_tie_distance_limit(tmp_path, far_end, status):
    code, figures, errors = measure(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, far_end, 1) + WELL,
                                    base=False)
    assert code == status
    assert figures["lub_worst_distance_um"] == pytest.approx(far_end - 1, abs=0.001)
    assert figures["lub_worst_x_um"] == pytest.approx(far_end, abs=0.001)
    assert figures["lub_areas_beyond_limit"] == status
    assert figures["lub_limit_um"] == 20
    assert ("LU.b" in errors) == bool(status)


def test_tie_distance_is_euclidean(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + nplus(2, 2, 13, 13) + WELL, base=False)
    assert code == 0
    assert figures["lub_worst_distance_um"] == pytest.approx(12 * math.sqrt(2), abs=0.001)
    assert (figures["lub_worst_x_um"], figures["lub_worst_y_um"]) == (13, 13)


def test_ridge_between_two_ties(tmp_path):
    shapes = tie(0, 0, 40, 1) + tie(0, 30, 40, 31) + nplus(5, 2, 35, 29) + WELL
    code, figures, _ = measure(tmp_path, shapes, base=False)
    assert code == 0
    assert figures["lub_worst_distance_um"] == pytest.approx(14.5, abs=0.001)
    assert figures["lub_worst_y_um"] == pytest.approx(15.5, abs=0.001)


def test_only_well_free_active_counts(tmp_path):
    # P+ in NWell at 1 um is no tie, and N+ in NWell is not measured
    shapes = (tie(0, 0, 1, 1) + nplus(5, 0, 22, 1) + tie(23, 0, 24, 1)
              + [("NWell", 22.5, -1, 30, 2)] + nplus(100, 0, 150, 1) + [("NWell", 99, -1, 151, 2)])
    code, figures, _ = measure(tmp_path, shapes, base=False)
    assert code == 1
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_worst_distance_um"] == pytest.approx(21, abs=0.001)


def test_nsd_block_is_not_nplus(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + nplus(30, 0, 40, 1) \
        + [("nSD:block", 29, -1, 41, 2)] + WELL
    code, figures, _ = measure(tmp_path, shapes, base=False)
    assert code == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_worst_distance_um"] == pytest.approx(2, abs=0.001)


@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = [shape for shape in tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + WELL if shape[0] != layer]
    code, figures, errors = measure(tmp_path, shapes, base=False)
    assert code == 1
    assert "lub_worst_distance_um" not in figures
    assert f"layer {layer} not drawn" in errors


def test_no_tie_fails(tmp_path):
    shapes = nplus(2, 0, 3, 1) + tie(10, 0, 11, 1) + [("NWell", 9, -1, 12, 2)]
    code, figures, errors = measure(tmp_path, shapes, base=False)
    assert code == 1
    assert "lub_worst_distance_um" not in figures
    assert "no substrate tie" in errors


def test_missing_file_fails(tmp_path):
    code, figures, errors = run_rules(tmp_path / "absent.gds")
    assert code == 1
    assert figures == {}
    assert "no such file" in errors


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "layout.gds", BASE)
    code, figures, errors = run_rules(path, "--top", "other")
    assert code == 1
    assert figures == {}
    assert "no cell named other" in errors


# wide-metal spacing

def test_undrawn_metal_is_not_a_pass(tmp_path):
    code, figures, _ = measure(tmp_path, [])
    assert code == 0
    assert figures["m1e_least_space_um"] == "not measured (Metal1 is not drawn)"
    assert figures["tm2br_least_space_um"] == "not measured (TopMetal2 is not drawn)"
    assert "m1e_wide_parts" not in figures


@pytest.mark.parametrize("gap, status", [(0.23, 1), (0.25, 0)])
def test_metal2_space_beside_wide_line(tmp_path, gap, status):
    shapes = [("Metal2", 0, 0, 20, 0.5), ("Metal2", 5, 0.5 + gap, 10, 0.7 + gap)]
    code, figures, errors = measure(tmp_path, shapes)
    assert code == status
    assert figures["m2e_least_space_um"] == pytest.approx(gap, abs=0.0005)
    assert figures["m2e_required_um"] == 0.24
    assert figures["m2e_violations"] == status
    assert figures["m2e_y_um"] == pytest.approx(0.5 + gap / 2, abs=0.0005)
    assert ("m2e" in errors) == bool(status)


@pytest.mark.parametrize("run, status", [(0.999, 0), (1.0, 0), (1.001, 1)])
def test_run_must_exceed_one_um(tmp_path, run, status):
    # the far neighbour gives a figure when the near one is too short to count
    shapes = [("Metal2", 0, 0, 20, 0.5), ("Metal2", 5, 0.73, 5 + run, 0.93),
              ("Metal2", 5, -0.7, 15, -0.5)]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == status
    assert figures["m2e_least_space_um"] == pytest.approx(0.23 if status else 0.5, abs=0.0005)


@pytest.mark.parametrize("width, status", [(0.30, 0), (0.31, 1)])
def test_metal1_width_must_exceed_limit(tmp_path, width, status):
    shapes = [("Metal1", 0, 0, 10, width), ("Metal1", 0, width + 0.2, 10, width + 0.36),
              ("Metal1", 0, -5, 10, -4)]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == status
    assert figures["m1e_required_um"] == 0.22
    if status:
        assert figures["m1e_least_space_um"] == pytest.approx(0.2, abs=0.0005)
    else:
        # only the far 1 um line is wide, and nothing lies beside it
        assert figures["m1e_wide_parts"] == 1
        assert figures["m1e_least_space_um"] == "over 2.2"


def test_two_wide_metal1_lines(tmp_path):
    shapes = [("Metal1", 0, 0, 10, 0.5), ("Metal1", 2, 0.7, 8, 1.2)]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 1
    assert figures["m1e_least_space_um"] == pytest.approx(0.2, abs=0.0005)
    assert figures["m1e_violations"] == 1


@pytest.mark.parametrize("width, run, status", [(10.5, 12, 1), (10.0, 12, 0), (10.5, 10.0, 0)])
def test_metal3_ten_um_rule(tmp_path, width, run, status):
    shapes = [("Metal3", 0, 0, 20, width), ("Metal3", 2, width + 0.5, 2 + run, width + 0.8)]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == status
    assert figures["m3e_least_space_um"] == pytest.approx(0.5, abs=0.0005)
    assert figures["m3f_required_um"] == 0.6
    if width > 10 and run > 10:
        assert figures["m3f_least_space_um"] == pytest.approx(0.5, abs=0.0005)
    elif width > 10:
        assert figures["m3f_least_space_um"] == "over 6"
    else:
        assert figures["m3f_least_space_um"] == "not measured (no Metal3 part wider than 10 um)"


@pytest.mark.parametrize("gap, status", [(4.0, 1), (5.0, 0)])
def test_topmetal2_wide_line(tmp_path, gap, status):
    shapes = [("TopMetal2", 0, 0, 70, 6), ("TopMetal2", 5, 6 + gap, 60, 9 + gap)]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == status
    assert figures["tm2br_least_space_um"] == pytest.approx(gap, abs=0.0005)
    assert figures["tm2br_required_um"] == 5
