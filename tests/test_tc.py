"""Box TC on synthetic temperature sweeps."""

import pytest

from conftest import sample, write_table

ROOM = 27.0
RUNNING = 0.054


def curve(reference, slope, curvature=0.0, gain=1.0):
    return lambda t: reference + gain * (slope * (t - ROOM) - curvature * (t - ROOM) ** 2)


def write_sweep(folder, range_mv, function, cold=-40.0, hot=105.0, step=1.0, ptat=lambda t: RUNNING,
                drift=lambda t: 0.0):
    temperatures, volts = sample(function, cold, hot, step)
    _, ptats = sample(ptat, cold, hot, step)
    _, drifts = sample(drift, cold, hot, step)
    write_table(folder / f"tc_{range_mv}.dat", ("temperature", temperatures),
                [("vref", volts), ("ptat", ptats), ("drift", drifts)])


def analytic_tc(reference, slope, curvature, gain=1.0):
    # extremes are at the ends or at the vertex, which the 1 C grid hits exactly
    candidates = [-40.0, 105.0]
    if curvature:
        vertex = ROOM + slope / (2 * curvature)
        if -40.0 < vertex < 105.0:
            candidates.append(vertex)
    function = curve(reference, slope, curvature, gain)
    levels = [function(t) for t in candidates]
    return (max(levels) - min(levels)) / (reference * 145.0) * 1e6


def test_parabola_with_slope(tmp_path, measure):
    write_sweep(tmp_path, "600", curve(0.6, 2e-5, 1e-6))
    write_sweep(tmp_path, "1000", curve(1.0, -1e-5, 5e-7))
    status, figures, _, _ = measure("tc", tmp_path)
    assert status == 0
    assert figures["tc_600_ppm"] == pytest.approx(analytic_tc(0.6, 2e-5, 1e-6), rel=0.01)
    assert figures["tc_1000_ppm"] == pytest.approx(analytic_tc(1.0, -1e-5, 5e-7), rel=0.01)
    assert figures["tc_600_ppm"] == pytest.approx(68.16, rel=0.01)


@pytest.mark.parametrize("range_mv, reference", [("600", 0.6), ("1000", 1.0)])
def test_flipped_slope_gives_same_tc(tmp_path, measure, range_mv, reference):
    other = "1000" if range_mv == "600" else "600"
    write_sweep(tmp_path, other, curve(1.6 - reference, 0.0))
    readings = []
    for gain in (1.0, -1.0):
        write_sweep(tmp_path, range_mv, curve(reference, 3e-5, 1e-6, gain))
        status, figures, _, _ = measure("tc", tmp_path)
        assert status == 0
        readings.append(figures[f"tc_{range_mv}_ppm"])
    assert readings[1] == pytest.approx(readings[0], rel=0.01)
    assert readings[0] == pytest.approx(analytic_tc(reference, 3e-5, 1e-6), rel=0.01)

    # pure slope, both signs
    for slope in (4e-5, -4e-5):
        write_sweep(tmp_path, range_mv, curve(reference, slope))
        status, figures, _, _ = measure("tc", tmp_path)
        assert status == 0
        assert figures[f"tc_{range_mv}_ppm"] == pytest.approx(4e-5 / reference * 1e6, rel=0.01)


def test_twice_the_span_gives_twice_the_tc(tmp_path, measure):
    readings = []
    for gain in (1.0, 2.0):
        write_sweep(tmp_path, "600", curve(0.6, 2e-5, 5e-7, gain))
        write_sweep(tmp_path, "1000", curve(1.0, 2e-5, 5e-7, gain))
        status, figures, _, _ = measure("tc", tmp_path)
        assert status == 0
        readings.append(figures)
    for name in ("tc_600_ppm", "tc_1000_ppm"):
        assert readings[1][name] == pytest.approx(2 * readings[0][name], rel=0.01)


@pytest.mark.parametrize("slope_600, slope_1000", [(6e-6, 3e-5), (1.8e-5, 1e-5)])
def test_each_range_under_its_own_name(tmp_path, measure, slope_600, slope_1000):
    write_sweep(tmp_path, "600", curve(0.6, slope_600))
    write_sweep(tmp_path, "1000", curve(1.0, slope_1000))
    status, figures, _, _ = measure("tc", tmp_path)
    assert status == 0
    assert figures["tc_600_ppm"] == pytest.approx(slope_600 / 0.6 * 1e6, rel=0.01)
    assert figures["tc_1000_ppm"] == pytest.approx(slope_1000 / 1.0 * 1e6, rel=0.01)


def test_room_temperature_off_grid(tmp_path, measure):
    write_sweep(tmp_path, "600", curve(0.6, 5e-5), step=5.0)
    write_sweep(tmp_path, "1000", curve(1.0, 5e-5), step=5.0)
    status, figures, _, _ = measure("tc", tmp_path)
    assert status == 0
    assert figures["tc_600_ppm"] == pytest.approx(5e-5 / 0.6 * 1e6, rel=0.01)


@pytest.mark.parametrize("bad, good, ptat", [
    ("600", "1000", lambda t: 0.001 if t == 100.0 else RUNNING),
    ("600", "1000", lambda t: 0.0),
    ("1000", "600", lambda t: 0.019 if t == -40.0 else RUNNING),
    ("1000", "600", lambda t: -0.002),
])
def test_core_off_drops_that_range(tmp_path, measure, bad, good, ptat):
    # a flat curve, but the core is off at some point
    write_sweep(tmp_path, good, curve(0.6 if good == "600" else 1.0, 1e-5))
    write_sweep(tmp_path, bad, curve(0.6 if bad == "600" else 1.0, 0.0), ptat=ptat)
    status, figures, _, error = measure("tc", tmp_path)
    assert status == 1
    assert list(figures) == [f"tc_{good}_ppm"]
    assert f"tc_{bad}.dat" in error


def test_running_core_outside_nominal_still_measured(tmp_path, measure):
    # a mismatch sample well off nominal is judged on its own curve
    write_sweep(tmp_path, "600", curve(0.625, 1e-5))
    write_sweep(tmp_path, "1000", curve(1.04, -1e-5), ptat=lambda t: 0.042 + 2e-4 * (t + 40))
    status, figures, _, _ = measure("tc", tmp_path)
    assert status == 0
    assert figures["tc_600_ppm"] == pytest.approx(1e-5 / 0.625 * 1e6, rel=0.01)
    assert figures["tc_1000_ppm"] == pytest.approx(1e-5 / 1.04 * 1e6, rel=0.01)


@pytest.mark.parametrize("cold, hot", [(-40.0, 85.0), (-20.0, 105.0), (-45.0, 110.0)])
def test_sweep_must_span_the_range(tmp_path, measure, cold, hot):
    write_sweep(tmp_path, "600", curve(0.6, 1e-5), cold=cold, hot=hot)
    write_sweep(tmp_path, "1000", curve(1.0, 1e-5))
    status, figures, _, error = measure("tc", tmp_path)
    assert status == 1
    assert figures == {}
    assert "sweep runs from" in error


@pytest.mark.parametrize("bad, good, drift", [
    ("600", "1000", lambda t: 51e-6 if t == 60.0 else 0.0),
    ("1000", "600", lambda t: -0.002 if t == -40.0 else 1e-6),
])
def test_unsettled_point_drops_that_range(tmp_path, measure, bad, good, drift):
    # VREF still moving when it was read: that range gets no figure
    write_sweep(tmp_path, good, curve(0.6 if good == "600" else 1.0, 1e-5))
    write_sweep(tmp_path, bad, curve(0.6 if bad == "600" else 1.0, 1e-5), drift=drift)
    status, figures, _, error = measure("tc", tmp_path)
    assert status == 1
    assert list(figures) == [f"tc_{good}_ppm"]
    assert f"tc_{bad}.dat: VREF still moving" in error


def test_drift_within_bound_is_measured(tmp_path, measure):
    write_sweep(tmp_path, "600", curve(0.6, 1e-5), drift=lambda t: 49e-6)
    write_sweep(tmp_path, "1000", curve(1.0, 1e-5), drift=lambda t: -49e-6)
    status, figures, _, _ = measure("tc", tmp_path)
    assert status == 0
    assert figures["tc_600_ppm"] == pytest.approx(1e-5 / 0.6 * 1e6, rel=0.01)
